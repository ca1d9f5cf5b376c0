Wics sampler bench: held samples of a coherent full-scale input near 7 MHz
* ==============================================================================
* sampler.sp
* Held samples of the switches, arrays and comparator
* ==============================================================================
* Each conversion tracks for the channel's two bit cycles and samples at R2.
* The bottom plates then switch to the final level of the ideal search at R3,
* and the held value is the top-plate residue at S4 plus that level. The
* long sampler bench runs every bit cycle of whole conversions instead.

* ------------------------------------------------------------------------------
* Timing and stimulus
* ------------------------------------------------------------------------------
.param period = {1/260e6}
.param edge   = 50p
.include $ROOT/benches/sampler_stimulus.inc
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
* The top plates float while a conversion holds. A 1 Tohm shunt on every node
* (1 pA at 1 V, 2.7 s on the array) carried the run through a close decision at
* ff_hot, where it stopped with "timestep too small". At reltol = 1e-3 this
* deck stopped the same way at an S4 regeneration at ff_hot, and its tt figure
* lay 1.8 dB from the long bench's. 3e-4 gave the figure of 1e-4 within
* 0.02 dB at tt for 70 % of the CPU.
.options rshunt=1e12 reltol=3e-4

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
