Wics coarse comparator delay and step recovery under its decision load
* ==============================================================================
* coarse_comparator.sp
* Coarse comparator delay, recovery and input capacitance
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
.include $ROOT/circuits/wics.sp

* ------------------------------------------------------------------------------
* Clock and gated strobes
* ------------------------------------------------------------------------------
* 260 MHz through 50 ohm into the clock buffer and both gated strobes of the
* coarse-mode core. Strobe k follows falling edge k and decision k is
* captured after rising edge k + 1.
.param  period = 3.846154n
.param  t0     = 2n
.csparam period = {period}
.csparam t0     = {t0}
vclk   clk_src  0  pulse(0 {vdd} {t0} 50p 50p {period/2-50p} {period})
rclk   clk_src  clk  50
xclk   clk_ctl  clk  vddd  vss  sg13g2_buf_4
xwclk  clk_ctl  vss  cparasitic  c=10f
xsfine clk  vss        strobe_fine  vddd  vss  wics_strobe
xscrs  clk  coarse_en  strobe       vddd  vss  wics_strobe

* strobe enable from the controller after rising edge 1, before strobe 1
ven    coarse_en  0  pwl(0 0 {t0+period+launch_delay} 0 {t0+period+launch_delay+80p} {vdd})

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each level is applied at the DAC launch after rising edge k and held for
* strobe k. Decisions 6 and 8 recover from a 256-LSB overload.
*   decisions 1 to 4   +1, -1, +1, -1 mV
*   decision 5         +256 LSB
*   decision 6         -1 LSB
*   decision 7         -256 LSB
*   decision 8         +1 LSB
.param l2 = {t0+2*period+dac_delay}
.param l3 = {t0+3*period+dac_delay}
.param l4 = {t0+4*period+dac_delay}
.csparam l4 = {l4}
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

* DAC array of each side through 50 ohm, as in the fine comparator bench
xrsp1  src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsp2  src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsn1  src_n  top_n  vss  rppd      w=2u      l=0.5u
xrsn2  src_n  top_n  vss  rppd      w=2u      l=0.5u
xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u
xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   top_p  top_n  strobe  q  qb  vdda  vss  coarse_comparator
xload  q  clk_ctl  vddd  vss  coarse_decision_load

* The latch starts in its q = 0 state.
.ic v(q)=0

* ------------------------------------------------------------------------------
* Input capacitance in reset
* ------------------------------------------------------------------------------
* A second comparator held in reset sees a 100 mV ramp on one input about the
* 0.6 V common mode, and the ramp current gives its capacitance.
.param cin_t1 = 4n
.param cin_t2 = 14n
.csparam cin_t1 = {cin_t1}
.csparam cin_t2 = {cin_t2}
vcinp  cin_p  0  pwl(0 0.55 {cin_t1} 0.55 {cin_t2} 0.65)
vcinn  cin_n  0  dc 0.6
xcin   cin_p  cin_n  vss  cin_q  cin_qb  vdda  vss  coarse_comparator

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
save v(strobe) v(clk_ctl) v(q) v(top_p) v(top_n) v(xdut.cs) v(xdut.dp) v(xdut.dn) i(vdda) v(vdda) i(vcinp)
save @n.xdut.xm1.nsg13_lv_nmos[vth] @n.xdut.xm1.nsg13_lv_nmos[ids]
tran 10p 37.8n

let half = v(vdda)[0] / 2
let expected = vector(8)
compose expected values 1 0 1 0 1 0 0 1
let delays = 0 * vector(8)
let wrong = 0
let k = 1
while k le 8
  * strobe k and the capture after it
  let edge = k
  let rise = k + 2
  meas tran ts when v(strobe)=$&half rise=$&edge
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
  end
  let delay = delays[index]
  let margin = 1e9 * (capture - tq)
  echo "decision $&k: q = $&got, delay $&delay ns, $&margin ns before capture"
  let k = k + 1
end

let delay_ns = max(max(delays[0], delays[1]), max(delays[2], delays[3]))
if wrong gt 0
  let delay_ns = 1000
end
let step_ns = max(delays[5], delays[7])
echo "wrong_decisions = $&wrong"
echo "delay_ns = $&delay_ns"
echo "step_ns = $&step_ns"

* input pair 0.2 ns into strobe 3, where the choice of an NMOS pair rests
meas tran tstrobe3 when v(strobe)=$&half rise=3
let tprobe = tstrobe3 + 0.2e-9
meas tran cs_probe find v(xdut.cs) at=$&tprobe
meas tran top_probe find v(top_p) at=$&tprobe
meas tran vth_probe find @n.xdut.xm1.nsg13_lv_nmos[vth] at=$&tprobe
meas tran ids_probe find @n.xdut.xm1.nsg13_lv_nmos[ids] at=$&tprobe
let pair_vgs_mv = 1000 * (top_probe - cs_probe)
let pair_overdrive_mv = pair_vgs_mv - 1000 * vth_probe
let pair_current_ua = 1e6 * ids_probe
echo "pair_vgs_mv = $&pair_vgs_mv"
echo "pair_overdrive_mv = $&pair_overdrive_mv"
echo "pair_current_ua = $&pair_current_ua"

* distance of the inner nodes from their reset level at the DAC launch after
* strobe 3, the part of the kickback still moving when the next step starts
meas tran dp_launch find v(xdut.dp) at=$&l4
meas tran dn_launch find v(xdut.dn) at=$&l4
meas tran cs_launch find v(xdut.cs) at=$&l4
let residue = max(abs(v(vdda)[0] - dp_launch), abs(v(vdda)[0] - dn_launch))
let reset_residue_mv = 1000 * max(residue, abs(v(vdda)[0] - cs_launch))
echo "reset_residue_mv = $&reset_residue_mv"

* input capacitance in reset
let cin_from = cin_t1 + 1e-9
meas tran icin avg i(vcinp) from=$&cin_from to=$&cin_t2
let input_cap_ff = -1e15 * icin * (cin_t2 - cin_t1) / 0.1
echo "input_cap_ff = $&input_cap_ff"

* supply power over seven bit cycles
meas tran tstart when v(strobe)=$&half rise=1
meas tran tstop when v(strobe)=$&half rise=8
meas tran iavg avg i(vdda) from=$&tstart to=$&tstop
let supply_uw = -1e6 * iavg * v(vdda)[0]
echo "supply_uw = $&supply_uw"

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
