* ==============================================================================
* comparator.sp
* Preamplifier, StrongARM and SR latch comparator
* ==============================================================================
.subckt comparator inp inn strobe en tail_on q qb vdd vss

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
xpre   inp    inn    mid_p  mid_n  en        tail_on  vdd  vss  preamp
xarm   mid_p  mid_n  arm_p  arm_n  strobe_b  vdd      vss  strongarm
xsr    arm_p  arm_n  q      qb     vdd       vss      sr_latch

* ------------------------------------------------------------------------------
* Local strobe inverter
* ------------------------------------------------------------------------------
* The StrongARM has a PMOS tail, so it evaluates on the low level of strobe_b.
xsip   strobe_b  strobe  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xsin   strobe_b  strobe  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends comparator
