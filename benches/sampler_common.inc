* ==============================================================================
* sampler_common.inc
* Supplies, input, timing, switches and comparator of both sampler benches
* ==============================================================================
* The top plates float while a conversion holds. A 1 Tohm shunt on every node
* (1 pA at 1 V, 2.7 s on the array) carried the run through a close decision at
* ff_hot, where it stopped with "timestep too small". At ss, 1.14 V, 100 C it
* stopped the same way at a StrongARM regeneration until reltol went to 1e-4,
* which costs no more CPU here and resolves the boost stress peak.
.options rshunt=1e12 reltol=1e-4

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

* The strobe is the falling clock edge delayed by 0.5 ns, every bit cycle. Its
* kickback through the preamplifier moves the held value, so no strobe of the
* hold phase is left out.
vstrobe  strobe_src  0  pulse(0 {vdd} {first_r0 + 0.5*period + 0.4n} {edge} {edge} {0.5*period - edge} {period})
xbstrobe strobe  strobe_src  vdd  0  sg13g2_buf_4
xwstrobe strobe  0  cparasitic c=10f

* ------------------------------------------------------------------------------
* Switches, comparator and arrays
* ------------------------------------------------------------------------------
xsw_p  in_p  top_p  track  vdd  0  bootstrap_switch
xsw_n  in_n  top_n  track  vdd  0  bootstrap_switch
xcmp   top_p top_n  strobe pre_en vdd cmp cmp_b vdd 0 comparator

* The decision flip-flop is represented by an inverter of like input load.
xload  cmp_in cmp vdd 0 sg13g2_inv_1
