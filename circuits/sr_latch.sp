* ==============================================================================
* sr_latch.sp
* Set-reset latch and output drivers for the StrongARM outputs
* ==============================================================================
* Both inputs rest low while the StrongARM resets, so the latch holds.  A NOR
* latch on the StrongARM outputs fought its own series PMOS while the winning
* output climbed slowly, so each input is inverted first and a NAND latch
* takes the inverted edge through one PMOS.
.subckt sr_latch s r q qb vdd vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* NMOS-heavy for an early trip; the losing output peaks near 0.52 V at ss_cold
xip1   set_b    s         vdd       vdd  sg13_lv_pmos  w=0.7u  l=0.13u  as=0.24p  ad=0.24p  ps=2.08u  pd=2.08u
xin1   set_b    s         vss       vss  sg13_lv_nmos  w=1.4u  l=0.13u  as=0.48p  ad=0.48p  ps=3.48u  pd=3.48u
xip2   reset_b  r         vdd       vdd  sg13_lv_pmos  w=0.7u  l=0.13u  as=0.24p  ad=0.24p  ps=2.08u  pd=2.08u
xin2   reset_b  r         vss       vss  sg13_lv_nmos  w=1.4u  l=0.13u  as=0.48p  ad=0.48p  ps=3.48u  pd=3.48u

* ------------------------------------------------------------------------------
* NAND latch
* ------------------------------------------------------------------------------
xlp1   latch_q   set_b     vdd       vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xlp2   latch_q   latch_qb  vdd       vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xln1   latch_q   set_b     stack_q   vss  sg13_lv_nmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xln2   stack_q   latch_qb  vss       vss  sg13_lv_nmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xlp3   latch_qb  reset_b   vdd       vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xlp4   latch_qb  latch_q   vdd       vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xln3   latch_qb  reset_b   stack_qb  vss  sg13_lv_nmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xln4   stack_qb  latch_q   vss       vss  sg13_lv_nmos  w=1.5u  l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Each output is a copy of its latch NAND outside the loop, so q rises one
* stage after set_b falls and falls one stage after latch_qb rises.  q carries
* the eleven decision flops and the routed cmp net, about 45 fF.
xop1   q        set_b     vdd       vdd  sg13_lv_pmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xop2   q        latch_qb  vdd       vdd  sg13_lv_pmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xon1   q        set_b     drive_q   vss  sg13_lv_nmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xon2   drive_q  latch_qb  vss       vss  sg13_lv_nmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xop3   qb       reset_b   vdd       vdd  sg13_lv_pmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xop4   qb       latch_q   vdd       vdd  sg13_lv_pmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xon3   qb       reset_b   drive_qb  vss  sg13_lv_nmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xon4   drive_qb latch_q   vss       vss  sg13_lv_nmos  w=3u  l=0.13u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

.ends sr_latch
