Conversion controller through d_cosim with a fixed comparator pattern
* ==============================================================================
* controller_cosim.sp
* Controller co-simulation with a fixed comparator pattern
* ==============================================================================
.include $ROOT/circuits/wics_controller.sp

* ------------------------------------------------------------------------------
* Clock, reset and supply
* ------------------------------------------------------------------------------
* rising edges at 1.025 ns + n x 3.846 ns, reset released between edges 2 and 3
vsupply vdd 0 {vdd}
vclock  clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.873n 3.846n)
rclock  clock_source clk 50
vreset  reset_source 0 pwl(0 0 10n 0 10.05n {vdd})
rreset  reset_source rst_n 50

* ------------------------------------------------------------------------------
* Comparator stand-in
* ------------------------------------------------------------------------------
* Three conversions with decisions 10110010110, 11111111111 and 01111100001
* (b0 first), codes 718, 1023 and 489. Each decision settles 0.225 ns before
* its capturing edge, 1.2 ns after its strobe.
vcmp cmp_source 0 pwl(
+ 0 0 31.543n {vdd*0} 31.593n {vdd*1} 35.389n {vdd*1} 35.439n {vdd*0}
+ 39.235n {vdd*0} 39.285n {vdd*1} 46.927n {vdd*1} 46.977n {vdd*0}
+ 54.619n {vdd*0} 54.669n {vdd*1} 58.465n {vdd*1} 58.515n {vdd*0}
+ 62.311n {vdd*0} 62.361n {vdd*1} 70.003n {vdd*1} 70.053n {vdd*0}
+ 81.541n {vdd*0} 81.591n {vdd*1} 131.539n {vdd*1} 131.589n {vdd*0}
+ 135.385n {vdd*0} 135.435n {vdd*1} 154.615n {vdd*1} 154.665n {vdd*0}
+ 169.999n {vdd*0} 170.049n {vdd*1}
+ )
rcmp cmp_source cmp 50

xcontroller clk rst_n cmp
+ track pre_en p_a9 p_a8 p_a7 p_a6 p_a5 p_a4 p_a3 p_a2 p_a1 p_a0 p_b8 p_b7
+ p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 n_a9 n_a8 n_a7 n_a6 n_a5 n_a4 n_a3 n_a2
+ n_a1 n_a0 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 d9 d8 d7 d6 d5 d4 d3
+ d2 d1 d0 valid
+ vdd 0 wics_controller

.control
tran 10p 180n
write controller_cosim.raw v(clk) v(cmp)
+ v(track) v(pre_en) v(p_a9) v(p_a8) v(p_a7) v(p_a6) v(p_a5) v(p_a4) v(p_a3)
+ v(p_a2) v(p_a1) v(p_a0) v(p_b8) v(p_b7) v(p_b6) v(p_b5) v(p_b4) v(p_b3)
+ v(p_b2) v(p_b1) v(p_b0) v(n_a9) v(n_a8) v(n_a7) v(n_a6) v(n_a5) v(n_a4)
+ v(n_a3) v(n_a2) v(n_a1) v(n_a0) v(n_b8) v(n_b7) v(n_b6) v(n_b5) v(n_b4)
+ v(n_b3) v(n_b2) v(n_b1) v(n_b0) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3)
+ v(d2) v(d1) v(d0) v(valid)
.endc
.end
