Wics sampling switch on-resistance
* ==============================================================================
* switch.sp
* On-resistance of the bootstrapped sampling switch
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Five conversions, one input level each. The level moves in the hold phase,
* 20.5 ns before its track phase.
.param period   = {1/260e6}
.param conv     = {13*period}
.param first_r0 = 20n
.param edge     = 100p
.param logic    = 80p

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdd_src   vdd_pin  0  pwl(0 0 5n {vdd})
rvdd      vdd_pin  vdd  0.2
cvdd      vdd      0    1n

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------
vin_src  in_src  0  pwl(0 0  5n 0.1
+                       {conv}   0.1   {conv + edge}   0.35
+                       {2*conv} 0.35  {2*conv + edge} 0.6
+                       {3*conv} 0.6   {3*conv + edge} 0.85
+                       {4*conv} 0.85  {4*conv + edge} 1.1)
rin      in_src  in  50

* ------------------------------------------------------------------------------
* Track
* ------------------------------------------------------------------------------
* High for two bit cycles of every conversion, behind a kit buffer as in the
* channel, which adds about 0.1 ns.
vtrack   track_src  0  pulse(0 {vdd} {first_r0 + 0.5n} {logic} {logic} {2*period - logic} {conv})
xbtrack  track  track_src  vdd  0  sg13g2_buf_2

* ------------------------------------------------------------------------------
* Switch and array
* ------------------------------------------------------------------------------
* One lumped cap_cmim of the 520-unit array, with its top-plate route
xdut   in  top  track  vdd  0  bootstrap_switch
xcap   top  0  cap_cmim    w=42.43u  l=42.43u
xwire  top  0  cparasitic  c=40f

* ------------------------------------------------------------------------------
* Test current
* ------------------------------------------------------------------------------
* Ron is the change of the drop across the switch over the change of itest,
* drawn from the array and then pushed back, each read 2.5 ns after its step.
.param itest = 0.2m
vprobe   top    probe  0
ipull    probe  0      pulse(0 {itest} {first_r0 + 2.5n} 50p 50p 2.6n  {conv})
ipush    0      probe  pulse(0 {itest} {first_r0 + 5.2n} 50p 50p 2.55n {conv})

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.tran 50p {first_r0 + 5*conv}
.control
save v(vdd) v(track) v(in) v(top) i(vprobe)
run

let half = v(vdd)[length(v(vdd)) - 1] / 2
let rons = vector(5)
let k = 1
foreach figure ron_100mv_ohm ron_350mv_ohm ron_600mv_ohm ron_850mv_ohm ron_1100mv_ohm
  meas tran ttrack when v(track)=$&half rise=$&k
  let tpull = ttrack + 4.45e-9
  let tpush = ttrack + 7.1e-9
  meas tran in_pull find v(in) at=$&tpull
  meas tran top_pull find v(top) at=$&tpull
  meas tran i_pull find i(vprobe) at=$&tpull
  meas tran in_push find v(in) at=$&tpush
  meas tran top_push find v(top) at=$&tpush
  meas tran i_push find i(vprobe) at=$&tpush
  let ron = ((in_pull - top_pull) - (in_push - top_push)) / (i_pull - i_push)
  echo "$figure = $&ron"
  let index = k - 1
  let rons[index] = ron
  let k = k + 1
end

let ron_max = vecmax(rons)
echo "ron_max_ohm = $&ron_max"

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
