Wics comparator offset search under the channel's load
* ==============================================================================
* comparator_offset.sp
* Comparator trip point by binary search
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vddd   vddd  0  {vdd}
vgnd   vss   0  0

.include $ROOT/benches/lsb.inc
.include $ROOT/benches/timing.inc
.include $ROOT/circuits/wics.sp

* ------------------------------------------------------------------------------
* Clock and strobe
* ------------------------------------------------------------------------------
* 260 MHz through 50 ohm into the channel's clock buffer and strobe delay.
* The clock starts high, so the operating point has the StrongARM in reset.
* Decision k follows the falling edge at t0 + k period and is captured after
* the rising edge half a period later.
.param   period = 3.846154n
.param   t0     = 0.2n
.csparam period = {period}
.csparam t0     = {t0}
vclk   clk_src  0  pulse({vdd} 0 {t0} 50p 50p {period/2-50p} {period})
rclk   clk_src  clk  50
xclock clk  clk_ctl  strobe  vddd  vss  wics_clock

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The DAC array of each side through 50 ohm, so a new level settles with
* about the 0.15 ns of the channel's drivers.
vinp   src_p  0  dc 0.6
vinn   src_n  0  dc 0.6
xrsp1  src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsp2  src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsn1  src_n  top_n  vss  rppd      w=2u      l=0.5u
xrsn2  src_n  top_n  vss  rppd      w=2u      l=0.5u
xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u
xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   top_p  top_n  strobe  vddd  vdda  q  qb  vdda  vss  comparator
xload  q  clk_ctl  vddd  vss  fine_decision_load
.ic v(q)=0 v(xdut.xsr_latch_q)=0

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Twelve halvings of +-20 mV leave a 10 uV bracket, and a trip point outside
* the range ends on a bound and reads as about 10.7 LSB. All decisions come
* from one transient. It is stopped at each DAC launch, the decision captured
* just before is read from q, and the inputs are moved to the next level.
* The first decision is discarded, because the StrongARM's inner nodes leave
* their operating point only with the first strobe, and in the channel the
* comparator is strobed in every cycle.
* The 100 ps step limit gave the trip points of a 10 ps limit within
* 0.021 LSB on three samples at tt, for 40 % of the CPU.
.control
save v(q) v(clk_ctl) v(vdda)
let steps = 12
let low = -0.02
let high = 0.02
let middle = 0
let step = -1
while step lt steps
  let launch = t0 + (step + 1.5) * period + dac_delay
  stop when time > $&launch
  if step lt 0
    let tstop = t0 + (steps + 1.5) * period
    tran 10p $&tstop 0 100p
  else
    resume
  end
  delete all

  if step ge 0
    let half = v(vdda)[0] / 2
    let edge = step + 2
    meas tran rise_time when v(clk_ctl)=$&half rise=$&edge
    let capture = rise_time + capture_delay
    meas tran decision find v(q) at=$&capture
    if decision gt half
      let high = middle
    else
      let low = middle
    end
    let middle = (low + high) / 2
    let level_p = 0.6 + middle / 2
    let level_n = 0.6 - middle / 2
    alter vinp dc = $&level_p
    alter vinn dc = $&level_n
  end
  let step = step + 1
end
let offset_mv = 1000 * middle
let offset_lsb = middle / lsb
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
