Wics dac bench: DAC error at strobe, 260 MHz against 1/16 rate
* ==============================================================================
* dac.sp
* DAC settling at strobe on the analog core
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd_src vdd_pin 0 pwl(0 0 5n {vdd})
rvdd    vdd_pin vdd 0.2
cvdd    vdd 0 1n

vrefp_src refp_pin 0 pwl(0 0 5n {vrefp})
rrefp     refp_pin refp_mid 5
lrefp     refp_mid vrefp 2n
vrefn_src refn_pin 0 pwl(0 0 5n {vrefn})
rrefn     refn_pin refn_mid 5
lrefn     refn_mid vrefn 2n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.include $ROOT/benches/dac_stimulus.inc
rclk  clk_src clk  50
rin_p in_p_src in_p 50
rin_n in_n_src in_n 50

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
xdut in_p in_n clk vrefp vrefn vdd 0 track pre_en
+ p_a9 p_a8 p_a7 p_a6 p_a5 p_a4 p_a3 p_a2 p_a1 p_a0
+ p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0
+ n_a9 n_a8 n_a7 n_a6 n_a5 n_a4 n_a3 n_a2 n_a1 n_a0
+ n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0
+ cmp clk_ctl top_p top_n strobe wics_core
.include $ROOT/circuits/wics.sp

* decision flops and routed net on cmp, on the controller's own supply
.include $ROOT/benches/timing.inc
vddd  vddd 0 {vdd}
xload cmp clk_ctl vddd 0 fine_decision_load

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The top plates float while a conversion holds. Without a 1 Tohm shunt on
* every node (1 pA at 1 V) the run stopped with "timestep too small" at a close
* decision of a slow conversion at tt.
.options rshunt=1e12

* Every source starts at zero, so the transient starts from zero (uic) instead
* of an operating point that ngspice reaches only through its fallback. The
* 1 ns step limit lets the quiet parts of the slow conversions take long steps.
.tran 100p 2.6u 0 1n uic
.control
save v(top_p) v(top_n) v(strobe) v(xdut.xcmp.mid_p) v(xdut.xcmp.mid_n)
run
write dac.raw

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
