Wics comparator delay and step recovery under the channel's load
* ==============================================================================
* comparator.sp
* Comparator delay, step recovery and operating point
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The comparator has its own supply so that its current can be read alone.
vdda   vdda  0  {vdd}
vddd   vddd  0  {vdd}
vgnd   vss   0  0

.include $ROOT/benches/lsb.inc
.include $ROOT/benches/timing.inc

* ------------------------------------------------------------------------------
* Clock, strobe and enable
* ------------------------------------------------------------------------------
* 260 MHz through 50 ohm into the channel's clock buffer and strobe delay.
* Rising edge k leaves the source at t0 + k period. The strobe is high until
* the first edge, so strobe k (rise k + 1) follows falling edge k, and
* decision k is captured after rising edge k + 1.
.param  period = 3.846154n
.param  t0     = 2n
.csparam period = {period}
.csparam t0     = {t0}
vclk   clk_src  0  pulse(0 {vdd} {t0} 50p 50p {period/2-50p} {period})
rclk   clk_src  clk  50
xclock clk  clk_ctl  strobe  vddd  vss  wics_clock
.include $ROOT/circuits/wics.sp

* pre_en from the controller after rising edge 1, as after R2 in the channel
ven    en  0  pwl(0 0 {t0+period+launch_delay} 0 {t0+period+launch_delay+80p} {vdd})

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each level is applied at the channel's DAC launch after rising edge k and
* held for strobe k. Decisions 6 and 8 recover from a 256-LSB overload.
*   decisions 1 to 4   +1, -1, +1, -1 mV (1 follows the turn-on)
*   decision 5         +256 LSB
*   decision 6         -1 LSB
*   decision 7         -256 LSB
*   decision 8         +1 LSB
.param l2 = {t0+2*period+dac_delay}
.param l3 = {t0+3*period+dac_delay}
.param l4 = {t0+4*period+dac_delay}
.param l5 = {t0+5*period+dac_delay}
.param l6 = {t0+6*period+dac_delay}
.param l7 = {t0+7*period+dac_delay}
.param l8 = {t0+8*period+dac_delay}
vinp   src_p  0  pwl(0 0.6005
+                    {l2} 0.6005             {l2+50p} 0.5995
+                    {l3} 0.5995             {l3+50p} 0.6005
+                    {l4} 0.6005             {l4+50p} 0.5995
+                    {l5} 0.5995             {l5+50p} {0.6+128*lsb}
+                    {l6} {0.6+128*lsb}      {l6+50p} {0.6-0.5*lsb}
+                    {l7} {0.6-0.5*lsb}      {l7+50p} {0.6-128*lsb}
+                    {l8} {0.6-128*lsb}      {l8+50p} {0.6+0.5*lsb})
vinn   src_n  0  pwl(0 0.5995
+                    {l2} 0.5995             {l2+50p} 0.6005
+                    {l3} 0.6005             {l3+50p} 0.5995
+                    {l4} 0.5995             {l4+50p} 0.6005
+                    {l5} 0.6005             {l5+50p} {0.6-128*lsb}
+                    {l6} {0.6-128*lsb}      {l6+50p} {0.6+0.5*lsb}
+                    {l7} {0.6+0.5*lsb}      {l7+50p} {0.6+128*lsb}
+                    {l8} {0.6+128*lsb}      {l8+50p} {0.6-0.5*lsb})

* The DAC array of each side, fed through 50 ohm (two 100 ohm rppd), so it
* settles with about the 0.15 ns of the channel's drivers. Through 100 ohm the
* overload steps kept 2.7 to 4.3 LSB of the old sign at their strobe.
xrsp1  src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsp2  src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsn1  src_n  top_n  vss  rppd      w=2u      l=0.5u
xrsn2  src_n  top_n  vss  rppd      w=2u      l=0.5u
xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u
xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   top_p  top_n  strobe  en  vdda  q  qb  vdda  vss  comparator
xload  q  clk_ctl  vddd  vss  fine_decision_load

* The latch starts in its q = 0 state.
.ic v(q)=0 v(xdut.xsr_latch_q)=0

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
save v(strobe) v(clk_ctl) v(q) v(top_p) v(top_n) v(xdut.mid_p) v(xdut.mid_n) v(xdut.xpre.cs) i(vdda) v(vdda)
tran 20p 37.8n

let half = v(vdda)[0] / 2
let expected = vector(8)
compose expected values 1 0 1 0 1 0 0 1
let delays = 0 * vector(8)
let arrivals = 0 * vector(8)
let wrong = 0
let k = 1
while k le 8
  * strobe k, the falling clock edge before it and the capture after it
  let edge = k + 1
  let fall = k + 1
  let rise = k + 2
  meas tran ts when v(strobe)=$&half rise=$&edge
  meas tran tf when v(clk_ctl)=$&half fall=$&fall
  meas tran tr when v(clk_ctl)=$&half rise=$&rise
  let capture = tr + capture_delay
  meas tran qlevel find v(q) at=$&capture
  let got = qlevel gt half
  let index = k - 1
  if got ne expected[index]
    let wrong = wrong + 1
    echo "decision $&k wrong at the capture instant"
  end
  if k ne 7
    meas tran tq when v(q)=$&half cross=1 td=$&ts
    let delays[index] = 1e9 * (tq - ts)
    let arrivals[index] = 1e9 * (tq - tf)
  end
  let delay = delays[index]
  let margin = 1e9 * (capture - tq)
  echo "decision $&k: q = $&got, delay $&delay ns, $&margin ns before capture"
  let k = k + 1
end

* strobe chain from the falling edge at the controller's clock pin
meas tran tchain_s when v(strobe)=$&half rise=3
meas tran tchain_f when v(clk_ctl)=$&half fall=3
let strobe_chain_ns = 1e9 * (tchain_s - tchain_f)

* operating point just before the third strobe
let tquiet = tchain_s - 0.1e-9
meas tran outp_q find v(xdut.mid_p) at=$&tquiet
meas tran outn_q find v(xdut.mid_n) at=$&tquiet
meas tran tail_q find v(xdut.xpre.cs) at=$&tquiet
meas tran tstart when v(strobe)=$&half rise=3
meas tran tstop when v(strobe)=$&half rise=9
meas tran iavg avg i(vdda) from=$&tstart to=$&tstop

let delay_ns = max(delays[1], max(delays[2], delays[3]))
let cmp_arrival_ns = max(arrivals[1], max(arrivals[2], arrivals[3]))
if wrong gt 0
  let delay_ns = 1000
end
let turnon_ns = delays[0]
let step_ns = max(delays[5], delays[7])
meas tran tstep6 when v(strobe)=$&half rise=7
meas tran tstep8 when v(strobe)=$&half rise=9
meas tran top_p6 find v(top_p) at=$&tstep6
meas tran top_n6 find v(top_n) at=$&tstep6
meas tran top_p8 find v(top_p) at=$&tstep8
meas tran top_n8 find v(top_n) at=$&tstep8
let input6 = (top_n6 - top_p6) / lsb
let input8 = (top_p8 - top_n8) / lsb
let step_input_lsb = (input6 + input8 - abs(input6 - input8)) / 2
let preamp_cm_mv = 500 * (outp_q + outn_q)
let tail_mv = 1000 * tail_q
let supply_uw = -1e6 * iavg * v(vdda)[0]
echo "wrong_decisions = $&wrong"
echo "delay_ns = $&delay_ns"
echo "strobe_chain_ns = $&strobe_chain_ns"
echo "cmp_arrival_ns = $&cmp_arrival_ns"
echo "turnon_ns = $&turnon_ns"
echo "step_ns = $&step_ns"
echo "step_input_lsb = $&step_input_lsb"
echo "preamp_cm_mv = $&preamp_cm_mv"
echo "tail_mv = $&tail_mv"
echo "supply_uw = $&supply_uw"

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
