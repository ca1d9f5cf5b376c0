* ==============================================================================
* sampler_common.inc
* Supplies, input, clock, switches and comparator of the sampler benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* Everything ramps up from zero, so the run starts from a known state.
vdd_src   vdd_pin  0  pwl(0 0 5n {vdd})
rvdd      vdd_pin  vdd  0.2
cvdd      vdd      0    1n

vrefp_src refp_pin 0  pwl(0 0 5n {vrefp})
rrefp     refp_pin refp_mid 5
lrefp     refp_mid vrefp    2n
vrefn_src refn_pin 0  pwl(0 0 5n {vrefn})
rrefn     refn_pin refn_mid 5
lrefn     refn_mid vrefn    2n

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The common mode ramps up with the supplies; a sine on a 0.6 V offset at
* time zero left the operating point unsolved.
vcm_p  in_p_cm   0        pwl(0 0 5n 0.6)
vcm_n  in_n_cm   0        pwl(0 0 5n 0.6)
rin_p  in_p_src  in_p     50
rin_n  in_n_src  in_n     50

* ------------------------------------------------------------------------------
* Controller outputs and strobe
* ------------------------------------------------------------------------------
* track and pre_en come from flops in the channel. Kit buffers give them real
* edges, and the generated sources lead by the buffer delay.
xbtrack  track   track_src   vdd  0  sg13g2_buf_2
xbpre_en pre_en  pre_en_src  vdd  0  sg13g2_buf_2

* The channel's clock buffer and strobe delay make the strobe of every bit
* cycle from the bit clock, and clk_ctl clocks the decision flops.
vclk     clk_src  0  pulse(0 {vdd} {first_r0 - 4*period} {edge} {edge} {0.5*period - edge} {period})
rclk     clk_src  clk  50
xclock   clk  clk_ctl  strobe  vdd  0  wics_clock

* ------------------------------------------------------------------------------
* Switches, comparator and decision load
* ------------------------------------------------------------------------------
xsw_p  in_p  top_p  track  vdd  0  bootstrap_switch
xsw_n  in_n  top_n  track  vdd  0  bootstrap_switch
xcmp   top_p top_n  strobe pre_en vdd cmp cmp_b vdd 0 comparator

* The decision flops sit on the controller's supply. Outside its own capture
* cycle each flop's clock is gated off low, and its D pin loads cmp alike in
* every cycle, so the load is held there and its clocking is left out.
vddd   vddd  0  {vdd}
xload  cmp  0  vddd  0  fine_decision_load

.include $ROOT/benches/timing.inc
.include $ROOT/circuits/wics.sp
