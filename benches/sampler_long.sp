Wics long sampler bench: 66 whole conversions of a coherent 7.1875 MHz input
* ==============================================================================
* sampler_long.sp
* Held samples over whole conversions, reference for the sampler bench
* ==============================================================================
* The bottom plates follow the ideal search on each sampled value, as in the
* channel, and every bit cycle of every conversion is simulated. The post step
* drops the first two conversions and keeps 64, which hold 23 input cycles.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* The top plates float while a conversion holds. A 1 Tohm shunt on every node
* (1 pA at 1 V, 2.7 s on the array) carried the run through a close decision at
* ff_hot, where it stopped with "timestep too small". At ss, 1.14 V, 100 C it
* stopped the same way at a StrongARM regeneration until reltol went to 1e-4.
.options rshunt=1e12 reltol=1e-4

* ------------------------------------------------------------------------------
* Timing and stimulus
* ------------------------------------------------------------------------------
.param period = {1/260e6}
.param edge   = 50p
.include $ROOT/benches/sampler_long_stimulus.inc
.include $ROOT/benches/sampler_arrays.inc

.include $ROOT/benches/sampler_common.inc

* ------------------------------------------------------------------------------
* Arrays
* ------------------------------------------------------------------------------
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
write sampler_long.raw

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
