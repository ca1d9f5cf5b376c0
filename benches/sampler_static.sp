Wics static sampler bench: held samples with the arrays in reset
* ==============================================================================
* sampler_static.sp
* Held samples with every bottom plate in reset
* ==============================================================================
* Every bottom plate stays at its reset level, so the comparator sees the
* full-scale held input at every strobe, which the channel never does after
* b(0). The generated stimulus also drives the DAC level nodes, which nothing
* here reads.

* ------------------------------------------------------------------------------
* Timing and stimulus
* ------------------------------------------------------------------------------
* The whole conversions of the long sampler bench. The post step drops the
* first two and keeps 64, which hold 23 input cycles.
.param period = {1/260e6}
.param edge   = 50p
.include $ROOT/benches/sampler_long_stimulus.inc
.include $ROOT/benches/sampler_static_arrays.inc

.include $ROOT/benches/sampler_common.inc

* ------------------------------------------------------------------------------
* Arrays
* ------------------------------------------------------------------------------
* Arrays held in reset, each side's halves on two drivers of the summed size
xdac   top_p top_n vdd 0 vrefp vrefn sampler_dac_reset
xdecap vrefp vrefn 0 ref_decap

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The top plates float while a conversion holds, so every node has a 1 Tohm
* shunt, and reltol = 1e-4 carries the StrongARM regeneration at ss, 1.14 V,
* 100 C.
.options rshunt=1e12 reltol=1e-4

.tran 50p {stop} 0 0.5n
.control
save v(top_p) v(top_n) v(track) v(strobe) v(vdd)
run
write sampler_static.raw

* CPU time of the run in clock ticks (user, system), for wics/runtimes.py
shell cut -d " " -f "2,14,15" /proc/$$/stat
.endc
.end
