* ==============================================================================
* bootstrap_switch.sp
* Constant-Vgs bootstrapped NMOS sampling switch
* ==============================================================================
.subckt bootstrap_switch vin vout track vdd vss

* ------------------------------------------------------------------------------
* Main switch
* ------------------------------------------------------------------------------
* Ron at 1.1 V input is 72, 95 and 64 ohm at tt, ss_cold and ff_hot (150 allowed).
* The drain strips face vout to keep the top plate light.
xmain    vout   gate    vin   vss  sg13_lv_nmos  w=20u  l=0.13u  ng=4  ad=3.8p   as=5.3p   pd=1.52u   ps=12.12u

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------
* 349 fF rather than 250 fF. Alone into 2.7 pF at ss_cold, the held SFDR rose
* from 70.1 to 75.8 dB, because Vgs sags less as the input rises.
xboost   ct     cb      cap_cmim  w=15.2u  l=15.2u

* ------------------------------------------------------------------------------
* Hold phase charging
* ------------------------------------------------------------------------------
* The n-well of xcharge rides on ct, which rises above VDD while tracking.
xcharge  ct     gate    vdd   ct   sg13_lv_pmos  w=1u   l=0.13u         ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xbottom  cb     trackb  vss   vss  sg13_lv_nmos  w=1u   l=0.13u         ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* ------------------------------------------------------------------------------
* Track phase boost path
* ------------------------------------------------------------------------------
* The gate of xtop is pulled to cb, not to vss, so its oxide sees VDD at most.
* xstart closes that path while cb still sits at vss, and xfollow holds it once
* cb has risen past VDD - Vth.
xtop     gate   pg      ct    ct   sg13_lv_pmos  w=4u   l=0.13u         ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
xinput   cb     gate    vin   vss  sg13_lv_nmos  w=4u   l=0.13u         ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
xstart   pg     track   cb    vss  sg13_lv_nmos  w=1u   l=0.13u         ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xfollow  pg     gate    cb    vss  sg13_lv_nmos  w=1u   l=0.13u         ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xrelease pg     track   vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u         ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* ------------------------------------------------------------------------------
* Turn-off
* ------------------------------------------------------------------------------
* xshield keeps the boosted gate off the drain of xoff. About 290 uA/um at
* 1.1 V (ss_cold, L 0.13 um table) discharges the gate and ct in 73 ps (90 to
* 10 %) at ss_cold; 4 um took 104 ps.
xshield  gate   vdd     mid   vss  sg13_lv_nmos  w=6u   l=0.13u         ad=2.04p  as=2.04p  pd=12.68u  ps=12.68u
xoff     mid    trackb  vss   vss  sg13_lv_nmos  w=6u   l=0.13u         ad=2.04p  as=2.04p  pd=12.68u  ps=12.68u

* ------------------------------------------------------------------------------
* Track inverter
* ------------------------------------------------------------------------------
xinvp    trackb track   vdd   vdd  sg13_lv_pmos  w=4u   l=0.13u         ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
xinvn    trackb track   vss   vss  sg13_lv_nmos  w=2u   l=0.13u         ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwgate   gate   vss  cparasitic  c=6f
xwct     ct     vss  cparasitic  c=3f
xwcb     cb     vss  cparasitic  c=3f
xwout    vout   vss  cparasitic  c=5f
xwtrack  trackb vss  cparasitic  c=2f

.ends bootstrap_switch
