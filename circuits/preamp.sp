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

* ------------------------------------------------------------------------------
* Tail and common-source pull-up
* ------------------------------------------------------------------------------
* The tail runs all the time.  While en is low its 22 uA flows through the
* pull-up, which holds the common source near VDD and the pair off, so the
* gate charge that the top plates sample does not depend on the input.
xmt    cs    bias  vss  vss  sg13_lv_nmos  w=12u  l=1u  ng=4  as=3.06p  ad=2.04p  ps=11.04u  pd=7.36u
xmu    cs    en_d  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------------------
* pair: 6 um2 for a 2.3 mV pair sigma, 1.1 uA/um for gm/ID 20 at tt (L 0.5 um table)
xm1    outn  inp   cs   vss  sg13_lv_nmos  w=10u  l=0.6u  ng=2  as=3.4p  ad=1.9p  ps=21.36u  pd=10.76u
xm2    outp  inn   cs   vss  sg13_lv_nmos  w=10u  l=0.6u  ng=2  as=3.4p  ad=1.9p  ps=21.36u  pd=10.76u
* loads: gm/ID 4.8 at tt for a gain of 3.2, L 0.65 um for matching; the
* output pole is 0.26 ns at tt and 0.32 ns at ss_cold into the StrongARM
xml1   outn  outn  vdd  vdd  sg13_lv_pmos  w=1.05u  l=0.65u  as=0.36p  ad=0.36p  ps=2.78u  pd=2.78u
xml2   outp  outp  vdd  vdd  sg13_lv_pmos  w=1.05u  l=0.65u  as=0.36p  ad=0.36p  ps=2.78u  pd=2.78u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwcs   cs    vss  cparasitic  c=2f
xwop   outp  vss  cparasitic  c=1f
xwon   outn  vss  cparasitic  c=1f
xwb    bias  vss  cparasitic  c=2f

.ends preamp
