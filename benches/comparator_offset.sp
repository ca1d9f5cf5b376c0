Wics comparator offset search
* ==============================================================================
* comparator_offset.sp
* Comparator trip point by binary search
* ==============================================================================
* Every step starts from an operating point with en high and the StrongARM in
* reset, so no decision carries over into the next one.

.param din = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vddd   vddd  0  {vdd}
vgnd   vss   0  0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
vinp   src_p  0  dc {0.6 + din / 2}
vinn   src_n  0  dc {0.6 - din / 2}
xrsp   src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsn   src_n  top_n  vss  rppd      w=2u      l=0.5u
xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u
xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u

* ------------------------------------------------------------------------------
* Strobe, enable and comparator
* ------------------------------------------------------------------------------
vclk   clk_src  0  pulse(0 {vdd} 0.2n 50p 50p 1.873n 3.846154n)
xsb1   clk_b    clk_src  vddd  vss  sg13g2_inv_2
xsb2   strobe   clk_b    vddd  vss  sg13g2_inv_4
xdut   top_p  top_n  strobe  vddd  vdda  q  qb  vdda  vss  comparator
xff    ff_q   ff_qb  vss  q  vddd  vddd  vss  sg13g2_dfrbp_1
.ic v(q)=0 v(xdut.xsr_latch_q)=0

* real LSB of the array, for the figures in LSB
.include $ROOT/benches/lsb.inc

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Twelve halvings of +-20 mV leave a 10 uV bracket.  A trip point outside the
* range ends on a bound and reads as about 10 LSB.
.control
save v(xdut.arm_p) v(xdut.arm_n)
let low = -0.02
let high = 0.02
let step = 0
while step lt 12
  let middle = (low + high) / 2
  alterparam din = $&middle
  reset
  tran 10p 1.4n
  meas tran side_p find v(xdut.arm_p) at=1.35n
  meas tran side_n find v(xdut.arm_n) at=1.35n
  if side_p gt side_n
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
let offset_lsb = offset_mv / (1000 * lsb)
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
