* ==============================================================================
* preamp.sp
* Gated preamplifier with diode loads
* ==============================================================================
.subckt preamp inp inn outp outn en vdd vss

* ------------------------------------------------------------------------------
* Enable delay and turn-on kick
* ------------------------------------------------------------------------------
* Long-channel inverters hold the pull-up on until the sampling switches have
* opened, so the pair never conducts while the top plates still track.
xmd1p  en_b  en    vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd1n  en_b  en    vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd2p  en_d  en_b  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd2n  en_d  en_b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd3p  en_e  en_d  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd3n  en_e  en_d  vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd4p  en_f  en_e  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd4n  en_f  en_e  vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd5p  en_g  en_f  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd5n  en_g  en_f  vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd6p  en_h  en_g  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd6n  en_h  en_g  vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd7p  en_i  en_h  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd7n  en_i  en_h  vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

* At turn-on the common source and both outputs must fall from near VDD.  The
* stack conducts for five inverter delays after en_d rises and pulls the
* common source down, so the first strobe finds the outputs near their level.
xmk1   cs    en_d  kick  vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmk2   kick  en_i  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* rppd for its small temperature coefficient: 147 kohm, 5.9 uA at tt
xrb    vdd   bias  vss  rppd  w=0.5u  l=288u
* mirror unit at gm/ID 15 (L 1 um table), so the tail keeps saturation at 0.2 V
xmb    bias  bias  vss  vss  sg13_lv_nmos  w=3u  l=1u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* The bias line carries the tail gate.  The common source swings by 0.9 V at
* turn-on and couples through the tail Cgd, so the line is held by 380 fF.
xcb    bias  vss   cap_cmim  w=16u  l=16u
* one reference current into the PMOS diode that biases the load helpers
xmb2   pbias bias  vss  vss  sg13_lv_nmos  w=3u  l=1u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xmpb   pbias pbias vdd  vdd  sg13_lv_pmos  w=3u  l=1u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* ------------------------------------------------------------------------------
* Tail and common-source pull-up
* ------------------------------------------------------------------------------
* The tail runs all the time.  While en is low its 71 uA flows through the
* pull-up, which holds the common source near VDD and the pair off, so the
* gate charge that the top plates sample does not depend on the input.
* tail: 12 reference units, 71 uA at tt, 200 mV across it at ss_cold. The
* current sets the output pole, which must recover from a 256-LSB overload
* within a bit cycle
xmt    cs    bias  vss  vss  sg13_lv_nmos  w=36u  l=1u  ng=4  as=9.18p  ad=6.12p  ps=33.1u  pd=22.1u
* pull-up: 4 um keeps the common source within 0.1 V of VDD under the tail
xmu    cs    en_d  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ------------------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------------------
* pair: 13.2 um2 for the offset, gm/ID about 17 at 35 uA a side (tt)
xm1    outn  inp   cs   vss  sg13_lv_nmos  w=22u  l=0.6u  ng=2  as=7.48p  ad=4.18p  ps=45.36u  pd=22.76u
xm2    outp  inn   cs   vss  sg13_lv_nmos  w=22u  l=0.6u  ng=2  as=7.48p  ad=4.18p  ps=45.36u  pd=22.76u
* loads: gain 3.0 at tt and 2.1 at ff, 1.14 V, 100 C, L 0.65 um for matching;
* the output pole is 0.18 ns at tt and 0.20 ns at ss, 1.14 V, 100 C
xml1   outn  outn  vdd  vdd  sg13_lv_pmos  w=4.8u  l=0.65u  as=1.63p  ad=1.63p  ps=10.28u  pd=10.28u
xml2   outp  outp  vdd  vdd  sg13_lv_pmos  w=4.8u  l=0.65u  as=1.63p  ad=1.63p  ps=10.28u  pd=10.28u

* Each helper carries 0.83 of a reference unit (14 % of its side), so the
* diode sits higher and the pair keeps 135 mV of drain-source voltage at ff,
* 1.14 V, 100 C (78 mV before).  More helper current pushed the unloaded side
* towards VDD on a 256-LSB overload, and the 1-LSB decision after it came out
* wrong at ss_cold.
xmh1   outn  pbias vdd  vdd  sg13_lv_pmos  w=2.5u  l=1u  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
xmh2   outp  pbias vdd  vdd  sg13_lv_pmos  w=2.5u  l=1u  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u

.ends preamp
