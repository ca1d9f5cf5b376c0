Wics comparator delay against input
* ==============================================================================
* comparator_curve.sp
* Comparator delay from 0.1 to 100 mV input
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vddd   vddd  0  {vdd}
vgnd   vss   0  0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each measured level (+-0.1, +-0.3, +-1, +-3, +-10, +-30 and +-100 mV at
* 0.6 V) follows a 10 mV level of the other sign, so q toggles at every
* measured strobe (2, 4, ... 28). Each level is set just after the strobe
* before it.
vinp   src_p 0 pwl(0 0.59500
+ 4.923n 0.59500 4.973n 0.60005
+ 8.769n 0.60005 8.819n 0.60500
+ 12.615n 0.60500 12.665n 0.59995
+ 16.461n 0.59995 16.511n 0.59500
+ 20.308n 0.59500 20.358n 0.60015
+ 24.154n 0.60015 24.204n 0.60500
+ 28.000n 0.60500 28.050n 0.59985
+ 31.846n 0.59985 31.896n 0.59500
+ 35.692n 0.59500 35.742n 0.60050
+ 39.538n 0.60050 39.588n 0.60500
+ 43.385n 0.60500 43.435n 0.59950
+ 47.231n 0.59950 47.281n 0.59500
+ 51.077n 0.59500 51.127n 0.60150
+ 54.923n 0.60150 54.973n 0.60500
+ 58.769n 0.60500 58.819n 0.59850
+ 62.615n 0.59850 62.665n 0.59500
+ 66.461n 0.59500 66.511n 0.60500
+ 70.308n 0.60500 70.358n 0.60500
+ 74.154n 0.60500 74.204n 0.59500
+ 78.000n 0.59500 78.050n 0.59500
+ 81.846n 0.59500 81.896n 0.61500
+ 85.692n 0.61500 85.742n 0.60500
+ 89.538n 0.60500 89.588n 0.58500
+ 93.385n 0.58500 93.435n 0.59500
+ 97.231n 0.59500 97.281n 0.65000
+ 101.077n 0.65000 101.127n 0.60500
+ 104.923n 0.60500 104.973n 0.55000)
vinn   src_n 0 pwl(0 0.60500
+ 4.923n 0.60500 4.973n 0.59995
+ 8.769n 0.59995 8.819n 0.59500
+ 12.615n 0.59500 12.665n 0.60005
+ 16.461n 0.60005 16.511n 0.60500
+ 20.308n 0.60500 20.358n 0.59985
+ 24.154n 0.59985 24.204n 0.59500
+ 28.000n 0.59500 28.050n 0.60015
+ 31.846n 0.60015 31.896n 0.60500
+ 35.692n 0.60500 35.742n 0.59950
+ 39.538n 0.59950 39.588n 0.59500
+ 43.385n 0.59500 43.435n 0.60050
+ 47.231n 0.60050 47.281n 0.60500
+ 51.077n 0.60500 51.127n 0.59850
+ 54.923n 0.59850 54.973n 0.59500
+ 58.769n 0.59500 58.819n 0.60150
+ 62.615n 0.60150 62.665n 0.60500
+ 66.461n 0.60500 66.511n 0.59500
+ 70.308n 0.59500 70.358n 0.59500
+ 74.154n 0.59500 74.204n 0.60500
+ 78.000n 0.60500 78.050n 0.60500
+ 81.846n 0.60500 81.896n 0.58500
+ 85.692n 0.58500 85.742n 0.59500
+ 89.538n 0.59500 89.588n 0.61500
+ 93.385n 0.61500 93.435n 0.60500
+ 97.231n 0.60500 97.281n 0.55000
+ 101.077n 0.55000 101.127n 0.59500
+ 104.923n 0.59500 104.973n 0.65000)

* 100 ohm source and the DAC array of each side
xrsp   src_p  top_p  vss  rppd      w=2u      l=0.5u
xrsn   src_n  top_n  vss  rppd      w=2u      l=0.5u
xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u
xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u

* ------------------------------------------------------------------------------
* Strobe and enable
* ------------------------------------------------------------------------------
vclk   clk_src  0  pulse(0 {vdd} 2.93n 50p 50p 1.873n 3.846154n)
xsb1   clk_b    clk_src  vddd  vss  sg13g2_inv_2
xsb2   strobe   clk_b    vddd  vss  sg13g2_inv_4
ven    en_src   0  pwl(0 0 0.95n 0 1.0n {vdd})
xeb1   en_b     en_src   vddd  vss  sg13g2_inv_1
xeb2   en       en_b     vddd  vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   top_p  top_n  strobe  en  vdda  q  qb  vdda  vss  comparator
xff    ff_q   ff_qb  vss  q  vddd  vddd  vss  sg13g2_dfrbp_1

.ic v(q)=0 v(xdut.xsr_latch_q)=0

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
* A point below the comparator's offset is printed with correct = 0.
.control
save v(strobe) v(q) v(vdda)
tran 10p 112n

let half = v(vdda)[0] / 2
let magnitudes = vector(7)
compose magnitudes values 0.1 0.3 1 3 10 30 100
let wrong = 0
let point = 1
while point le 14
  let k = 2 * point
  meas tran ts when v(strobe)=$&half rise=$&k
  let late = ts + 1.7e-9
  meas tran qlevel find v(q) at=$&late
  let got = qlevel gt half
  let expected = point % 2
  let correct = got eq expected
  if correct eq 0
    let wrong = wrong + 1
  end
  meas tran tq when v(q)=$&half cross=1 td=$&ts
  let delay = 1e9 * (tq - ts)
  let index = floor((point - 1) / 2)
  let input_mv = magnitudes[index]
  if expected eq 0
    let input_mv = -input_mv
  end
  echo "point_$&point: input_mv = $&input_mv, delay_ns = $&delay, correct = $&correct"
  let point = point + 1
end
echo "wrong_decisions = $&wrong"

shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
