Wics comparator delay and step recovery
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

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Differential level at each strobe.  The 1 mV levels change as the strobe
* before them falls.  The overload steps land 2.8 ns ahead of their strobe,
* while the previous decision is still held, because the 100 ohm source with
* 2.7 pF (0.27 ns) needs that long to bring 257 LSB within 0.1 LSB.
*   strobes 1 to 4  +1, -1, +1, -1 mV (strobe 1 follows en by 2 ns)
*   strobe 5        +256 LSB
*   strobe 6        -1 LSB after the overload
*   strobe 7        -256 LSB
*   strobe 8        +1 LSB after the overload
vinp   src_p  0  pwl(0 0.6005
+                    4.923n 0.6005   4.973n 0.5995
+                    8.769n 0.5995   8.819n 0.6005
+                   12.615n 0.6005  12.665n 0.5995
+                   16.462n 0.5995  16.512n {0.6+128*lsb}
+                   19.447n {0.6+128*lsb}  19.497n {0.6-0.5*lsb}
+                   24.154n {0.6-0.5*lsb}  24.204n {0.6-128*lsb}
+                   27.139n {0.6-128*lsb}  27.189n {0.6+0.5*lsb})
vinn   src_n  0  pwl(0 0.5995
+                    4.923n 0.5995   4.973n 0.6005
+                    8.769n 0.6005   8.819n 0.5995
+                   12.615n 0.5995  12.665n 0.6005
+                   16.462n 0.6005  16.512n {0.6-128*lsb}
+                   19.447n {0.6-128*lsb}  19.497n {0.6+0.5*lsb}
+                   24.154n {0.6+0.5*lsb}  24.204n {0.6+128*lsb}
+                   27.139n {0.6+128*lsb}  27.189n {0.6-0.5*lsb})

* 100 ohm source and the DAC array of each side
xrsp   src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsn   src_n  top_n  vss  rppd      w=2u      l=0.5u
xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u
xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u

* ------------------------------------------------------------------------------
* Strobe and enable
* ------------------------------------------------------------------------------
* The strobe is the delayed falling clock edge from the channel's clock buffer
* (260 MHz, high for half a period); en rises 2 ns ahead of the first strobe.
vclk   clk_src  0  pulse(0 {vdd} 2.93n 50p 50p 1.873n 3.846154n)
xsb1   clk_b    clk_src  vddd  vss  sg13g2_inv_2
xsb2   strobe   clk_b    vddd  vss  sg13g2_inv_4
ven    en_src   0  pwl(0 0 0.95n 0 1.0n {vdd})
xeb1   en_b     en_src   vddd  vss  sg13g2_inv_1
xeb2   en       en_b     vddd  vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   top_p  top_n  strobe  en  q  qb  vdda  vss  comparator
xff    ff_q   ff_qb  vss  q  vddd  vddd  vss  sg13g2_dfrbp_1

* The latch starts in its q = 0 state.
.ic v(q)=0

* real LSB of the array, for the figures in LSB
.include $ROOT/benches/lsb.inc

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
save v(strobe) v(q) v(top_p) v(top_n) v(xdut.mid_p) v(xdut.mid_n) v(xdut.xpre.cs) i(vdda) v(vdda)
tran 10p 32n

let half = v(vdda)[0] / 2
let expected = vector(8)
compose expected values 1 0 1 0 1 0 0 1
let delays = 0 * vector(8)
let wrong = 0
let k = 1
while k le 8
  meas tran ts when v(strobe)=$&half rise=$&k
  let late = ts + 1.7e-9
  meas tran qlevel find v(q) at=$&late
  let got = qlevel gt half
  let index = k - 1
  if got ne expected[index]
    let wrong = wrong + 1
    echo "decision $&k wrong"
  end
  if k ne 7
    meas tran tq when v(q)=$&half cross=1 td=$&ts
    let delays[index] = 1e9 * (tq - ts)
  end
  let delay = delays[index]
  echo "decision $&k: q = $&got, delay $&delay ns"
  let k = k + 1
end

* operating point just before the third strobe
meas tran tpre when v(strobe)=$&half rise=3
let tquiet = tpre - 0.1e-9
meas tran outp_q find v(xdut.mid_p) at=$&tquiet
meas tran outn_q find v(xdut.mid_n) at=$&tquiet
meas tran tail_q find v(xdut.xpre.cs) at=$&tquiet
meas tran tstart when v(strobe)=$&half rise=2
meas tran tstop when v(strobe)=$&half rise=8
meas tran iavg avg i(vdda) from=$&tstart to=$&tstop

let delay_ns = max(delays[1], max(delays[2], delays[3]))
if wrong gt 0
  let delay_ns = 1000
end
let turnon_ns = delays[0]
let step_ns = max(delays[5], delays[7])
meas tran tstep6 when v(strobe)=$&half rise=6
meas tran tstep8 when v(strobe)=$&half rise=8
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
