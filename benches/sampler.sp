Wics sampler bench: held samples of a coherent 7.1875 MHz full-scale input
* ==============================================================================
* sampler.sp
* Held samples of the switches, arrays and comparator
* ==============================================================================
* The bottom plates follow the ideal search on each sampled value, as in the
* channel, so the comparator sees the residue at every strobe after S2.

* ------------------------------------------------------------------------------
* Timing and stimulus
* ------------------------------------------------------------------------------
* The generated stimulus sets first_r0 and stop, and holds the input sine,
* track, pre_en and every DAC level. The post step drops the first conversions
* and keeps 64, which hold 23 input cycles.
.param period = {1/260e6}
.param conv   = {13*period}
.param edge   = 50p
.include $ROOT/benches/sampler_stimulus.inc
.include $ROOT/benches/sampler_arrays.inc

.include $ROOT/benches/sampler_common.inc

* ------------------------------------------------------------------------------
* Arrays
* ------------------------------------------------------------------------------
* Drivers and arrays of both sides, generated from the top-level driver table
xdac   top_p top_n
+ p_a9 p_a8 p_a7 p_a6 p_a5 p_a4 p_a3 p_a2 p_a1 p_a0
+ p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0
+ n_a9 n_a8 n_a7 n_a6 n_a5 n_a4 n_a3 n_a2 n_a1 n_a0
+ n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0
+ vdd 0 vrefp vrefn sampler_dac
xdecap vrefp vrefn 0 ref_decap

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.tran 50p {stop} 0 0.5n
.control
save v(top_p) v(top_n) v(in_p) v(in_n) v(track) v(strobe) v(vdd)
+ v(xsw_p.gate) v(xsw_p.ct) v(xsw_p.cb) v(xsw_p.pg) v(xsw_p.mid) v(xsw_p.trackb)
+ v(xsw_n.gate) v(xsw_n.ct) v(xsw_n.cb) v(xsw_n.pg) v(xsw_n.mid) v(xsw_n.trackb)
run
write sampler.raw

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
