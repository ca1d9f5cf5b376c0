# ==============================================================================
# constraint.sdc
# Timing constraints of the conversion controller
# ==============================================================================
current_design wics_controller

set clk_period 3.846

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# clk arrives from the channel's clock buffer (sg13g2_buf_4).
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# cmp arrives after the falling edge by the strobe chain and the loaded
# comparator delay measured at the slow corners, kept in the delay table. For
# hold it may change as early as the falling edge itself.
proc delay_table { key } {
  set handle [open $::env(PROJECT_DIR)/wics/delays.toml]
  set text [read $handle]
  close $handle
  if {![regexp -line "^$key\\s*=\\s*(\[0-9.\]+)" $text -> value]} {
    error "wics/delays.toml holds no $key"
  }
  return $value
}
set_input_delay -clock clk -clock_fall -max [delay_table cmp_arrival_ns] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]
set_input_transition 0.2 [get_ports cmp]

# rst_n is asynchronous and released through the two-flop synchronizer.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_input_transition 0.2 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Output loads
# ------------------------------------------------------------------------------
# Each DAC level drives the first inverter of one ref_driver, whose gate area is
# (wp1 + wn1) x 0.13 um with wp1 = max(1.0 um, 0.4 um x size) and
# wn1 = max(0.5 um, 0.15 um x size). At about 4.7 fF/um2 (cgg of the tt gm/ID
# table, L = 0.13 um, Vgs = 1.2 V, taken for both devices) that is 3.4 fF for
# the 256-LSB step (size 10), 1.7 fF for size 5, 1.0 fF for size 3 and 0.9 fF
# for sizes 2 and 1. The route from here to the drivers is not included.
set_load 0.0034 [get_ports {p_a[9] n_a[9] p_b[8] n_b[8]}]
set_load 0.0017 [get_ports {p_a[8] n_a[8] p_b[7] n_b[7]}]
set_load 0.0010 [get_ports {p_a[7] n_a[7] p_b[6] n_b[6]}]
set_load 0.0009 [get_ports {p_a[6] p_a[5] p_a[4] p_a[3] p_a[2] p_a[1] p_a[0]}]
set_load 0.0009 [get_ports {n_a[6] n_a[5] n_a[4] n_a[3] n_a[2] n_a[1] n_a[0]}]
set_load 0.0009 [get_ports {p_b[5] p_b[4] p_b[3] p_b[2] p_b[1] p_b[0]}]
set_load 0.0009 [get_ports {n_b[5] n_b[4] n_b[3] n_b[2] n_b[1] n_b[0]}]

# track drives the inputs of both sampling switches (3 um nmos and 5 um pmos
# of gate at L = 0.13 um each), pre_en the enable inverter of the preamplifier,
# and data and valid one flop input (sg13g2_dfrbp_1 D) each.
set_load 0.0098 [get_ports track]
set_load 0.0019 [get_ports pre_en]
set_load 0.0015 [get_ports {data[*] valid}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The DAC levels are held to 1.2 ns after the rising edge at the slow corner,
# so a change that delays their launch fails here before it eats into the DAC
# window.
set dac_levels [get_ports {p_a[*] p_b[*] n_a[*] n_b[*]}]
set_output_delay -clock clk [expr {$clk_period - 1.2}] $dac_levels
set_output_delay -clock clk 0.0 [get_ports {track pre_en data[*] valid}]
