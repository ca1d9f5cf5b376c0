* ==============================================================================
* sr_latch.sp
* NOR set-reset latch for the StrongARM outputs
* ==============================================================================
* Both inputs rest low while the StrongARM resets, so the latch holds.  The
* input PMOS are kept small to load the StrongARM outputs lightly.
.subckt sr_latch s r q qb vdd vss

* ------------------------------------------------------------------------------
* q = nor(r, qb)
* ------------------------------------------------------------------------------
xp1    n1    r     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xp2    q     qb    n1   vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xn1    q     r     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xn2    q     qb    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* qb = nor(s, q)
* ------------------------------------------------------------------------------
xp3    n2    s     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xp4    qb    q     n2   vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xn3    qb    s     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xn4    qb    q     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

.ends sr_latch
