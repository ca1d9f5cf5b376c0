# ==============================================================================
# report.tcl
# Slack, DAC launch and flag skew reports
# ==============================================================================
# Runs at the end of the stock final report, on the routed design with its
# extracted parasitics and both corners loaded. Every section starts with a
# line "#### NAME" and holds OpenSTA's own report text.
set ::wics_report $::env(REPORTS_DIR)/wics_timing.rpt
close [open $::wics_report w]

proc wics_section { title } {
  set handle [open $::wics_report a]
  puts $handle "#### $title"
  close $handle
}

# ------------------------------------------------------------------------------
# Worst slack of every path group
# ------------------------------------------------------------------------------
foreach corner {slow fast} {
  foreach check {max min} {
    wics_section "slack $check $corner"
    report_checks -path_delay $check -corner $corner -format slack_only -digits 4 >> $::wics_report
  }
}

# ------------------------------------------------------------------------------
# DAC launch at the slow corner
# ------------------------------------------------------------------------------
set dac_levels {}
foreach side {p n} {
  foreach bit {9 8 7 6 5 4 3 2 1 0} { lappend dac_levels "${side}_a\[$bit\]" }
  foreach bit {8 7 6 5 4 3 2 1 0} { lappend dac_levels "${side}_b\[$bit\]" }
}
foreach level $dac_levels {
  wics_section "launch $level"
  report_checks -to [get_ports $level] -path_delay max -corner slow \
    -format full_clock_expanded -digits 4 >> $::wics_report
}

# ------------------------------------------------------------------------------
# Decision and flag clock pins
# ------------------------------------------------------------------------------
# Both flops of step k drive p_a[9 - k], so the path from each clock pin to
# that level shows where the gated clock reaches it.
foreach corner {slow fast} {
  for {set k 0} {$k < 10} {incr k} {
    set level [get_ports "p_a\[[expr {9 - $k}]\]"]
    foreach flop {bit_flop flag_flop} {
      wics_section "pair $k $flop $corner"
      report_checks -from [get_pins "decision_bit\[$k\].switched.$flop/CLK"] -to $level \
        -path_delay max -corner $corner -format full_clock_expanded -digits 4 >> $::wics_report
    }
  }
}

# ------------------------------------------------------------------------------
# Decision and flag outputs at each level gate
# ------------------------------------------------------------------------------
# The path from each flop to each of its levels shows when its Q or Q_N
# reaches that level's gate.
foreach corner {slow fast} {
  for {set k 0} {$k < 10} {incr k} {
    set names [list "p_a\[[expr {9 - $k}]\]" "n_a\[[expr {9 - $k}]\]"]
    if {$k < 9} {
      lappend names "p_b\[[expr {8 - $k}]\]" "n_b\[[expr {8 - $k}]\]"
    }
    foreach name $names {
      foreach flop {bit_flop flag_flop} {
        wics_section "level $k $flop $corner $name"
        report_checks -from [get_pins "decision_bit\[$k\].switched.$flop/CLK"] \
          -to [get_ports $name] -path_delay max -corner $corner \
          -format full_clock_expanded -digits 4 >> $::wics_report
      }
    }
  }
}

# ------------------------------------------------------------------------------
# Plain outputs and the cmp input at the slow corner
# ------------------------------------------------------------------------------
foreach output {track pre_en valid data[0]} {
  wics_section "output $output"
  report_checks -to [get_ports $output] -path_delay max -corner slow \
    -format full_clock_expanded -digits 4 >> $::wics_report
}

wics_section "cmp"
report_checks -from [get_ports cmp] -path_delay max -corner slow -group_path_count 11 \
  -endpoint_path_count 1 -format full_clock_expanded -digits 4 >> $::wics_report

# ------------------------------------------------------------------------------
# Routed cmp net
# ------------------------------------------------------------------------------
# Pin and wire capacitance of the comparator's output net, which loads the
# comparator benches.
wics_section "cmp net"
report_net -corner slow -digits 4 cmp >> $::wics_report
