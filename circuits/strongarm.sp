* ==============================================================================
* strongarm.sp
* PMOS-input StrongARM latch
* ==============================================================================
* The strobe pin is active low.  The comparator drives it from its local
* inverter: low evaluates, high pulls the outputs to VSS and equalizes the
* inner nodes.
.subckt strongarm inp inn outp outn strobe vdd vss

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* tail: wide for a fast integration phase at ss_cold
xmt    tail  strobe  vdd   vdd  sg13_lv_pmos  w=8u  l=0.13u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
* pair: 1.8 um2 for its share of the offset after the preamplifier gain. Its
* gate is most of the preamplifier output load, which sets the noise estimate,
* and its kickback the recovery from an overload (11 um recovered too late)
xm1    xn    inp     tail  vdd  sg13_lv_pmos  w=9u  l=0.2u  as=3.06p  ad=3.06p  ps=18.68u  pd=18.68u
xm2    xp    inn     tail  vdd  sg13_lv_pmos  w=9u  l=0.2u  as=3.06p  ad=3.06p  ps=18.68u  pd=18.68u

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------
* pmos 4 um: the winning output climbs through the tail, pair and this
* device, and at 2 um its last 0.3 V took 0.35 ns at ss_cold; nmos 1 um to
* keep the output nodes light for the SR latch
xm3    outn  outp    xn    vdd  sg13_lv_pmos  w=4u  l=0.13u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xm4    outp  outn    xp    vdd  sg13_lv_pmos  w=4u  l=0.13u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xm5    outn  outp    vss   vss  sg13_lv_nmos  w=1u  l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xm6    outp  outn    vss   vss  sg13_lv_nmos  w=1u  l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------
* minimum width: the nodes reset well within the 1.9 ns reset half-cycle.
* The inner nodes are equalized, not grounded: they settle near |Vtp| through
* the cross-coupled PMOS, which saves the charge-up time at every strobe.
xeq    xn    strobe  xp    vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xr3    outn  strobe  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xr4    outp  strobe  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

.ends strongarm
