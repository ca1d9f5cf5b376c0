Wics coarse against fine comparator trip point
* ==============================================================================
* coarse_offset.sp
* Trip points of both comparators on one mismatch sample
* ==============================================================================
* Both comparators share the top plates and the mismatch sample. Each search
* strobes only its own comparator, and every step starts from an operating
* point with both in reset, so no decision carries over into the next one.

.param din    = 0
.param coarse = 1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vddd   vddd  0  {vdd}
vgnd   vss   0  0

.include $ROOT/benches/lsb.inc
.include $ROOT/circuits/wics.sp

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
* Gated strobes
* ------------------------------------------------------------------------------
* One falling clock edge at 0.1 ns fires the strobe whose enable is high.
vclk   clk_src  0  pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
rclk   clk_src  clk  50
vcen   coarse_en  0  dc {vdd * coarse}
vfen   fine_en    0  dc {vdd * (1 - coarse)}
xsc    clk  coarse_en  strobe_coarse  vddd  vss  wics_strobe
xsf    clk  fine_en    strobe_fine    vddd  vss  wics_strobe

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* The preamplifier runs only for the fine search, as in a coarse-mode
* conversion, where it turns on for the fine decisions.
xfine    top_p  top_n  strobe_fine    fine_en  vdda  q   qb   vdda  vss  comparator
xcoarse  top_p  top_n  strobe_coarse  cq  cqb  vdda  vss  coarse_comparator
xff      ff_q   ff_qb   vss  q   vddd  vddd  vss  sg13g2_dfrbp_1
xffc     ffc_q  ffc_qb  vss  cq  vddd  vddd  vss  sg13g2_dfrbp_1
.ic v(q)=0 v(cq)=0

* ------------------------------------------------------------------------------
* Searches
* ------------------------------------------------------------------------------
* Eleven halvings of +-20 mV leave a 20 uV bracket. A trip point outside the
* range ends on a bound and reads as about 10.7 LSB. A 20 ps step limit gave
* the trip points of a 10 ps limit within 0.011 LSB on three samples at tt,
* for 83 % of the CPU; 50 ps moved them by up to 0.04 LSB and saved no more.
.control
save v(xfine.arm_p) v(xfine.arm_n) v(xcoarse.outp) v(xcoarse.outn)
let trips = vector(2)
let search = 0
while search lt 2
  alterparam coarse = $&search
  let low = -0.02
  let high = 0.02
  let step = 0
  while step lt 11
    let middle = (low + high) / 2
    alterparam din = $&middle
    reset
    tran 20p 1.8n
    if search eq 1
      meas tran side_p find v(xcoarse.outp) at=1.75n
      meas tran side_n find v(xcoarse.outn) at=1.75n
    else
      meas tran side_p find v(xfine.arm_p) at=1.75n
      meas tran side_n find v(xfine.arm_n) at=1.75n
    end
    if side_p gt side_n
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trips[search] = (low + high) / 2
  let search = search + 1
end
let fine_trip_lsb = trips[0] / lsb
let coarse_trip_lsb = trips[1] / lsb
let offset_lsb = coarse_trip_lsb - fine_trip_lsb
echo "fine_trip_lsb = $&fine_trip_lsb"
echo "coarse_trip_lsb = $&coarse_trip_lsb"
echo "offset_lsb = $&offset_lsb"

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
