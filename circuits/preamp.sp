* ==============================================================================
* preamp.sp
* Gated preamplifier with resistive common-mode loads
* ==============================================================================
.subckt preamp inp inn outp outn en tail_on vdd vss

* ------------------------------------------------------------------------------
* Enable delay and turn-on kick
* ------------------------------------------------------------------------------
* The long-channel first inverter holds the pull-up on until the sampling
* switches have opened, so the pair never conducts while the top plates track.
xmd1p  en_b  en    vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd1n  en_b  en    vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
* en_d drives the pull-up and the kick, so its inverter has short channels.
* At 0.5 um it rose 0.58 ns after en at ff, 1.14 V, 100 C, and the outputs
* were still falling through their common-mode undershoot at the first strobe.
xmd2p  en_d  en_b  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd2n  en_d  en_b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd3p  en_e  en_d  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.35u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd3n  en_e  en_d  vss  vss  sg13_lv_nmos  w=0.3u  l=0.35u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd4p  en_f  en_e  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.35u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd4n  en_f  en_e  vss  vss  sg13_lv_nmos  w=0.3u  l=0.35u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd5p  en_g  en_f  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.35u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd5n  en_g  en_f  vss  vss  sg13_lv_nmos  w=0.3u  l=0.35u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd6p  en_h  en_g  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.35u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd6n  en_h  en_g  vss  vss  sg13_lv_nmos  w=0.3u  l=0.35u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u
xmd7p  en_i  en_h  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.35u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmd7n  en_i  en_h  vss  vss  sg13_lv_nmos  w=0.3u  l=0.35u  as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

* At turn-on the common source and both outputs must fall from near VDD.  The
* stack conducts for five inverter delays after en_d rises and pulls the
* common source down, so the first strobe finds the outputs near their level.
* The pulse inverters have 0.35 um channels because with 0.5 um the pulse
* lasted 1.6 ns at ss, 1.14 V, 100 C and still held the outputs 0.12 V low at
* the first strobe.
xmk1   cs    en_d  kick  vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmk2   kick  en_i  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* rppd for its small temperature coefficient: 73 kohm, 11.8 uA at tt
* The reference is two mirror units, so the line starts up and recovers
* twice as fast.  With one unit the line was still 0.12 V low at the first
* strobe after power-up, and the pair's gate charge followed it onto the
* floating top plates.
xrb    vdd   bias  vss  rppd  w=0.5u  l=144u
* two mirror units at gm/ID 15 (L 1 um table), so the tail keeps saturation at 0.2 V
xmb    bias  bias  vss  vss  sg13_lv_nmos  w=6u  l=1u  ng=2  as=2.04p  ad=1.02p  ps=7.36u  pd=3.68u
* The bias line carries the tail gate.  The common source swings by 0.9 V at
* turn-on and couples through the tail Cgd, so the line is held by 380 fF.
xcb    bias  vss   cap_cmim  w=16u  l=16u
* one reference current into the PMOS diode that biases the load helpers
xmb2   pbias bias  vss  vss  sg13_lv_nmos  w=6u  l=1u  ng=2  as=2.04p  ad=1.02p  ps=7.36u  pd=3.68u
xmpb   pbias pbias vdd  vdd  sg13_lv_pmos  w=6u  l=1u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

* ------------------------------------------------------------------------------
* Tail and common-source pull-up
* ------------------------------------------------------------------------------
* With tail_on high the tail runs all the time.  While en is low its current
* flows through the pull-up, which holds the common source near VDD and the
* pair off, so the gate charge that the top plates sample does not depend on
* the input.
* tail: 18 mirror units, 107 uA at tt, 0.18 V at the common source at ss_cold.
* The current sets the output pole, which must recover from a 256-LSB overload
* between the DAC launch and the next strobe (about 1.2 ns)
xmt    tail_d  bias  vss  vss  sg13_lv_nmos  w=54u  l=1u  ng=6  as=12.24p  ad=9.18p  ps=44.1u  pd=33.1u
* pull-up: 4 um keeps the common source within 0.1 V of VDD under the tail
xmu    cs    en_d  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ------------------------------------------------------------------------------
* Tail gate
* ------------------------------------------------------------------------------
* With tail_on low the tail conducts only while en is high.  The switch sits
* between the tail and the common source, so the tail's gate stays on the bias
* line and its channel stays formed while it is off.  At turn-on the bias line
* then sees only the change from triode to saturation.
xgp1   gate_n  tail_on  vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xgp2   gate_b  en       gate_n  vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xgn1   gate_b  tail_on  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xgn2   gate_b  en       vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xgip   tail_g  gate_b   vdd     vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xgin   tail_g  gate_b   vss     vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* switch: wide, so it takes little of the tail's headroom
xms    cs      tail_g   tail_d  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=2  as=6.8p  ad=3.4p  ps=21.36u  pd=10.68u

* When the switch closes, the tail leaves triode for saturation and gives up
* about a third of its channel charge to the bias line, which the mirror then
* restores over several nanoseconds.  This device takes the same charge back,
* because its channel forms as gate_b falls.  Its width is set for the least
* error at S8 over ss_cold and ff, 1.14 V, 100 C, which move in opposite
* directions.
xmc    gate_b  bias     gate_b  vss  sg13_lv_nmos  w=12.5u l=1u     ng=2  as=4.25p ad=2.13p ps=13.86u  pd=6.93u

* ------------------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------------------
* pair: 13.2 um2 for the offset, gm/ID about 17 at 35 uA a side (tt)
xm1    outn  inp   cs   vss  sg13_lv_nmos  w=22u  l=0.6u  ng=2  as=7.48p  ad=4.18p  ps=45.36u  pd=22.76u
xm2    outp  inn   cs   vss  sg13_lv_nmos  w=22u  l=0.6u  ng=2  as=7.48p  ad=4.18p  ps=45.36u  pd=22.76u
* Loads are current sources gated from the output common mode, and the
* differential load is the rppd pair between the outputs.  A diode load turns
* off on a 256-LSB overload and lets the unloaded side float towards VDD, and
* its gate capacitance slowed the output pole.  The resistors stay linear, so
* the outputs recover in time for the strobe after the overload.
* loads: L 0.65 um for matching, sized with the tail for the output common mode
xml1   outn  cm    vdd  vdd  sg13_lv_pmos  w=7.2u  l=0.65u  as=2.45p  ad=2.45p  ps=15.08u  pd=15.08u
xml2   outp  cm    vdd  vdd  sg13_lv_pmos  w=7.2u  l=0.65u  as=2.45p  ad=2.45p  ps=15.08u  pd=15.08u
* 3.5 kohm a side: gain 3.1 at ss_cold and 1.85 at ff, 1.14 V, 100 C
xrl1   outn  cm    vss  rppd  w=0.5u  l=6.5u
xrl2   outp  cm    vss  rppd  w=0.5u  l=6.5u

* Each helper carries 0.83 of a mirror unit (14 % of its side), so the
* diode sits higher and the pair keeps 135 mV of drain-source voltage at ff,
* 1.14 V, 100 C (78 mV before).  More helper current pushed the unloaded side
* towards VDD on a 256-LSB overload, and the 1-LSB decision after it came out
* wrong at ss_cold.
xmh1   outn  pbias vdd  vdd  sg13_lv_pmos  w=2.5u  l=1u  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
xmh2   outp  pbias vdd  vdd  sg13_lv_pmos  w=2.5u  l=1u  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u

.ends preamp
