Wics preamplifier noise estimate
* ==============================================================================
* preamp_noise.sp
* Input-referred noise estimate of the preamplifier
* ==============================================================================
* ngspice has no periodic noise analysis, so this is a .noise estimate of the
* preamplifier in its gain phase: en high, StrongARM held in reset.

.options sparse

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vgnd   vss   0  0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* 0.6 V common mode through the 100 ohm source into each DAC array
vinp   src_p  0  dc 0.6  ac  0.5
vinn   src_n  0  dc 0.6  ac -0.5
xrsp   src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsn   src_n  top_n  vss  rppd      w=2u      l=0.5u
xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u
xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* strobe tied low holds the StrongARM in reset, en tied high turns the
* preamplifier on, and the latch is set to a known state
xdut   top_p  top_n  vss  vdda  vdda  q  qb  vdda  vss  comparator
xff    ff_q   ff_qb  vss  q  vdda  vdda  vss  sg13g2_dfrbp_1
.nodeset v(q)=0 v(xdut.xsr_latch_q)=0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
op
let cm = 500 * (v(xdut.mid_p) + v(xdut.mid_n))
let tail = 1000 * v(xdut.xpre.cs)
set preamp_cm_mv = "$&cm"
set tail_mv = "$&tail"

ac dec 10 1k 100G
let gain = abs((v(xdut.mid_p) - v(xdut.mid_n)) / (v(top_p) - v(top_n)))
let dc = gain[0]
let corner = 0.7071 * dc
meas ac f3db when gain=$&corner fall=1
let pole = 1e9 / (2 * 3.14159265 * f3db)
set dc_gain = "$&dc"
set pole_ns = "$&pole"

noise v(xdut.mid_p, xdut.mid_n) vinp dec 20 1k 100G
setplot noise2
let output = 1e6 * onoise_total
set output_uv = "$&output"

* The top plates see only the kT/C noise of the 100 ohm source resistors,
* about 55 uV across both arrays.  A silent poly resistor reads near zero.
noise v(top_p, top_n) vinp dec 20 1k 100G
setplot noise4
let source = 1e6 * onoise_total
set source_uv = "$&source"

let noise_mv = $output_uv / $dc_gain / 1000
if noise_mv lt 0.01
  echo "noise estimate is zero or nan"
  let noise_mv = 1000
end
if noise_mv gt 100
  echo "noise estimate out of range"
  let noise_mv = 1000
end
if source lt 35
  echo "source resistors make no noise"
  let noise_mv = 1000
end
if source gt 80
  echo "source noise out of range"
  let noise_mv = 1000
end

echo "noise_mv = $&noise_mv"
echo "dc_gain = $dc_gain"
echo "pole_ns = $pole_ns"
echo "output_uv = $output_uv"
echo "source_uv = $source_uv"
echo "preamp_cm_mv = $preamp_cm_mv"
echo "tail_mv = $tail_mv"

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
