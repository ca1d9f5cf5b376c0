Wics sampler bench: held samples of a coherent 7.1875 MHz full-scale input
* ==============================================================================
* sampler.sp
* Held samples of the switches, arrays and comparator
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* 72 conversions of 13 bit cycles, the first R0 at first_r0. The post step
* drops the first 8 and keeps 64, which hold 23 input cycles.
.param period   = {1/260e6}
.param conv     = {13*period}
.param first_r0 = 20n
.param fin      = {23/64*20e6}
.param edge     = 50p
.param logic    = 80p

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
vin_p  in_p_src  in_p_cm  sin(0  0.5 {fin} 0 0 0)
vin_n  in_n_src  in_n_cm  sin(0 -0.5 {fin} 0 0 0)
rin_p  in_p_src  in_p     50
rin_n  in_n_src  in_n     50

* ------------------------------------------------------------------------------
* Controller outputs and strobe
* ------------------------------------------------------------------------------
* track is high from R0 to R2 and pre_en from R2 to the next R0, both 0.6 ns
* after the clock edge. Both are low before the first conversion, as in reset.
* The kit buffers add about 0.1 ns, so the sources lead by that much.
vtrack   track_src   0  pulse(0 {vdd} {first_r0 + 0.5n} {logic} {logic} {2*period - logic} {conv})
vpre_en  pre_en_src  0  pulse(0 {vdd} {first_r0 + 2*period + 0.5n} {logic} {logic} {11*period - logic} {conv})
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
xcmp   top_p top_n  strobe pre_en cmp cmp_b vdd 0 comparator

* The decision flip-flop is represented by an inverter of like input load.
xload  cmp_in cmp vdd 0 sg13g2_inv_1

* In reset every a-half and c1 sits at VREFP and every b-half at VREFN. The
* drivers are sized nearly in proportion to their capacitors, so under a
* top-plate kick the a-nodes of a side move together, and so do its b-nodes.
* They are tied and driven by one driver of the summed size (a-halves
* 10 5 3 2 1 1 1 1 1 and c1 1, b-halves 10 5 3 2 1 1 1 1 1). Four drivers in
* place of 38 take the bench from about 280 to about 100 transistors.
xdac_p top_p
+ bot_p_a bot_p_a bot_p_a bot_p_a bot_p_a bot_p_a bot_p_a bot_p_a bot_p_a
+ bot_p_b bot_p_b bot_p_b bot_p_b bot_p_b bot_p_b bot_p_b bot_p_b bot_p_b
+ bot_p_a vrefn 0 cdac
xdac_n top_n
+ bot_n_a bot_n_a bot_n_a bot_n_a bot_n_a bot_n_a bot_n_a bot_n_a bot_n_a
+ bot_n_b bot_n_b bot_n_b bot_n_b bot_n_b bot_n_b bot_n_b bot_n_b bot_n_b
+ bot_n_a vrefn 0 cdac
xdrv_p_a  vdd  bot_p_a  vdd  0  vrefp  vrefn  ref_driver size=26
xdrv_p_b  0    bot_p_b  vdd  0  vrefp  vrefn  ref_driver size=25
xdrv_n_a  vdd  bot_n_a  vdd  0  vrefp  vrefn  ref_driver size=26
xdrv_n_b  0    bot_n_b  vdd  0  vrefp  vrefn  ref_driver size=25
xdecap    vrefp  vrefn  0  ref_decap

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.tran 50p {first_r0 + 72*conv} 0 0.5n
.control
save v(top_p) v(top_n) v(in_p) v(in_n) v(track) v(strobe) v(vdd)
+ v(xsw_p.gate) v(xsw_p.ct) v(xsw_p.cb) v(xsw_p.pg) v(xsw_p.mid) v(xsw_p.trackb)
+ v(xsw_n.gate) v(xsw_n.ct) v(xsw_n.cb) v(xsw_n.pg) v(xsw_n.mid) v(xsw_n.trackb)
run
write sampler.raw
.endc
.end
