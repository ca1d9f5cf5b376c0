Wics channel bench: 16 dc levels at 20 MS/s from a supply ramp
* ==============================================================================
* channel.sp
* Whole channel with the controller, 16 dc levels
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references, ramped from zero
* ------------------------------------------------------------------------------
vdd_src vdd_pin 0 pwl(0 0 10n {vdd})
rvdd    vdd_pin vdd 0.2

vrefp_src refp_pin 0 pwl(0 0 10n {vrefp})
rrefp     refp_pin refp_mid 5
lrefp     refp_mid vrefp 2n
vrefn_src refn_pin 0 pwl(0 0 10n {vrefn})
rrefn     refn_pin refn_mid 5
lrefn     refn_mid vrefn 2n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.include $ROOT/benches/channel_stimulus.inc
rclk  clk_src clk   50
rrst  rst_src rst_n 50
rin_p in_p_src in_p 50
rin_n in_n_src in_n 50

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
xdut in_p in_n clk rst_n vrefp vrefn vdd 0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid
+ top_p top_n strobe cmp wics
.include $ROOT/circuits/wics.sp
.include $ROOT/circuits/wics_controller.sp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Every source starts at zero, so the transient starts from zero (uic) instead
* of an operating point that ngspice reaches only through its fallback.
* The trtol of 1 that ngspice sets for XSPICE devices stays. Raised to 4 or
* 7 with xtrtol, it turned decisions on residues of 0.3 to 0.6 LSB at
* ff_hot and moved three and six codes.
.control
save v(in_p) v(in_n) v(top_p) v(top_n) v(strobe) v(xdut.track) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd_pin) v(refp_pin) v(refn_pin) i(vdd_src) i(vrefp_src) i(vrefn_src)
run
write channel.raw

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
