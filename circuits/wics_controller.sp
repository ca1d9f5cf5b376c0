* ==============================================================================
* wics_controller.sp
* Conversion controller in d_cosim with its bridges
* ==============================================================================
* pins: clk rst_n cmp, track pre_en, p_a9..p_a0 p_b8..p_b0 n_a9..n_a0 n_b8..n_b0, d9..d0 valid, vdd vss
.subckt wics_controller clk rst_n cmp
+ track pre_en p_a9 p_a8 p_a7 p_a6 p_a5 p_a4 p_a3 p_a2 p_a1 p_a0 p_b8 p_b7
+ p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 n_a9 n_a8 n_a7 n_a6 n_a5 n_a4 n_a3 n_a2
+ n_a1 n_a0 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 d9 d8 d7 d6 d5 d4 d3
+ d2 d1 d0 valid
+ vdd vss

* ------------------------------------------------------------------------------
* Input pins
* ------------------------------------------------------------------------------
* cmp loads the D pins of the eleven decision flops (1.5 fF each) and wire
xload_cmp   cmp   vss cparasitic c=22f
* clock-tree root and reset synchronizer
xload_clk   clk   vss cparasitic c=5f
xload_rst_n rst_n vss cparasitic c=10f

ain [clk rst_n cmp] [clk_pin rst_pin cmp_pin] wics_pin_in
.model wics_pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Clock tree and comparator input path
* ------------------------------------------------------------------------------
* cmp reaches D with no gate in between, because the decision flops have
* clock gates instead of enables. Its 0.28 ns is the sg13g2_dfrbp_1 setup
* (0.25 ns at 0.2 ns D slew and 0.1 ns clock slew) plus 0.03 ns of wire, from
* the slow Liberty (1.08 V, 125 C). The flow constrains cmp to arrive 1.2 ns
* after the strobe, which leaves 0.42 ns for this path.
aclk_tree   clk_pin clk_tree  wics_clock_tree
arst_tree   rst_pin rst_tree  wics_clock_tree
acmp_path   cmp_pin cmp_setup wics_cmp_path
.model wics_clock_tree d_buffer rise_delay=0.2n  fall_delay=0.2n  input_load=0
.model wics_cmp_path   d_buffer rise_delay=0.28n fall_delay=0.28n input_load=0

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* signoff replaces $ROOT in every project file that a deck includes. A deck
* run by hand needs the same substitution, since a relative path would be
* taken from the run folder. The model delay is a flop driving the route.
acontroller [clk_tree rst_tree cmp_setup]
+ [ track_q pre_en_q p_a9_q p_a8_q p_a7_q p_a6_q p_a5_q p_a4_q p_a3_q p_a2_q
+ p_a1_q p_a0_q p_b8_q p_b7_q p_b6_q p_b5_q p_b4_q p_b3_q p_b2_q p_b1_q
+ p_b0_q n_a9_q n_a8_q n_a7_q n_a6_q n_a5_q n_a4_q n_a3_q n_a2_q n_a1_q
+ n_a0_q n_b8_q n_b7_q n_b6_q n_b5_q n_b4_q n_b3_q n_b2_q n_b1_q n_b0_q d9_q
+ d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q valid_q ]
+ wics_logic
.model wics_logic d_cosim simulation="$ROOT/build/cosim/wics_cosim.so" delay=0.4n

* ------------------------------------------------------------------------------
* Gate after the decision flops
* ------------------------------------------------------------------------------
* The DAC levels pass one NAND2 or AND2 after their flops. The flop into the
* gate (0.29 ns) and the gate into 20 fF of route (0.23 ns) give 0.52 ns at the
* slow Liberty, so these outputs carry 0.12 ns more than the others.
agate_p_a9   p_a9_q   p_a9_g   wics_gate
agate_p_a8   p_a8_q   p_a8_g   wics_gate
agate_p_a7   p_a7_q   p_a7_g   wics_gate
agate_p_a6   p_a6_q   p_a6_g   wics_gate
agate_p_a5   p_a5_q   p_a5_g   wics_gate
agate_p_a4   p_a4_q   p_a4_g   wics_gate
agate_p_a3   p_a3_q   p_a3_g   wics_gate
agate_p_a2   p_a2_q   p_a2_g   wics_gate
agate_p_a1   p_a1_q   p_a1_g   wics_gate
agate_p_a0   p_a0_q   p_a0_g   wics_gate
agate_p_b8   p_b8_q   p_b8_g   wics_gate
agate_p_b7   p_b7_q   p_b7_g   wics_gate
agate_p_b6   p_b6_q   p_b6_g   wics_gate
agate_p_b5   p_b5_q   p_b5_g   wics_gate
agate_p_b4   p_b4_q   p_b4_g   wics_gate
agate_p_b3   p_b3_q   p_b3_g   wics_gate
agate_p_b2   p_b2_q   p_b2_g   wics_gate
agate_p_b1   p_b1_q   p_b1_g   wics_gate
agate_p_b0   p_b0_q   p_b0_g   wics_gate
agate_n_a9   n_a9_q   n_a9_g   wics_gate
agate_n_a8   n_a8_q   n_a8_g   wics_gate
agate_n_a7   n_a7_q   n_a7_g   wics_gate
agate_n_a6   n_a6_q   n_a6_g   wics_gate
agate_n_a5   n_a5_q   n_a5_g   wics_gate
agate_n_a4   n_a4_q   n_a4_g   wics_gate
agate_n_a3   n_a3_q   n_a3_g   wics_gate
agate_n_a2   n_a2_q   n_a2_g   wics_gate
agate_n_a1   n_a1_q   n_a1_g   wics_gate
agate_n_a0   n_a0_q   n_a0_g   wics_gate
agate_n_b8   n_b8_q   n_b8_g   wics_gate
agate_n_b7   n_b7_q   n_b7_g   wics_gate
agate_n_b6   n_b6_q   n_b6_g   wics_gate
agate_n_b5   n_b5_q   n_b5_g   wics_gate
agate_n_b4   n_b4_q   n_b4_g   wics_gate
agate_n_b3   n_b3_q   n_b3_g   wics_gate
agate_n_b2   n_b2_q   n_b2_g   wics_gate
agate_n_b1   n_b1_q   n_b1_g   wics_gate
agate_n_b0   n_b0_q   n_b0_g   wics_gate
.model wics_gate d_buffer rise_delay=0.12n fall_delay=0.12n input_load=0

* ------------------------------------------------------------------------------
* Output pins
* ------------------------------------------------------------------------------
* The levels follow the vdd parameter, so the vdd pin draws no current.
aout
+ [ track_q pre_en_q p_a9_g p_a8_g p_a7_g p_a6_g p_a5_g p_a4_g p_a3_g p_a2_g
+ p_a1_g p_a0_g p_b8_g p_b7_g p_b6_g p_b5_g p_b4_g p_b3_g p_b2_g p_b1_g
+ p_b0_g n_a9_g n_a8_g n_a7_g n_a6_g n_a5_g n_a4_g n_a3_g n_a2_g n_a1_g
+ n_a0_g n_b8_g n_b7_g n_b6_g n_b5_g n_b4_g n_b3_g n_b2_g n_b1_g n_b0_g d9_q
+ d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q valid_q ]
+ [ track pre_en p_a9 p_a8 p_a7 p_a6 p_a5 p_a4 p_a3 p_a2 p_a1 p_a0 p_b8 p_b7
+ p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 n_a9 n_a8 n_a7 n_a6 n_a5 n_a4 n_a3 n_a2
+ n_a1 n_a0 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 d9 d8 d7 d6 d5 d4 d3
+ d2 d1 d0 valid ]
+ wics_pin_out
.model wics_pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=80p t_fall=80p input_load=0

.ends wics_controller
