# Timing and power of the routed block at one library corner. The slow corner
# reports setup, the fast corner hold, and the typical corner power.
set corner $::env(BOMRELL_CORNER)
set report $::env(BOMRELL_REPORT)

read_liberty $::env(BOMRELL_LIBERTY)
read_verilog $::env(BOMRELL_NETLIST)
link_design bomrell_ctrl
read_sdc $::env(BOMRELL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(BOMRELL_SPEF)

# CONSTRAINTS AND ANNOTATION
check_setup -verbose > $report
report_parasitic_annotation -report_unannotated >> $report

proc figure {name value} {
  puts [format "figure %s %.4f" $name $value]
}

# SETUP AND THE HALF-CYCLE PATH
if {$corner eq "slow"} {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -digits 3 >> $report
  figure setup_slack_ns [worst_slack -max]

  # The TDC capture is the only register on the falling edge of ref_clk.
  set capture [all_registers -fall_clock ref_clk -cells]
  set fine_registers [get_fanin -to [get_ports {fine[*]}] -startpoints_only -only_cells]
  figure half_cycle_starts [llength $capture]
  figure half_cycle_ends [llength $fine_registers]
  report_checks -from $capture -to $fine_registers -path_delay max \
    -format full_clock_expanded -digits 3 >> $report
  set paths [find_timing_paths -from $capture -to $fine_registers -path_delay max]
  figure half_cycle_slack_ns [sta::time_sta_ui [[lindex $paths 0] slack]]
}

# HOLD
if {$corner eq "fast"} {
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -digits 3 >> $report
  figure hold_slack_ns [worst_slack -min]
}

# POWER
# Every data net is given the same activity, in transitions a ref_clk cycle.
# The clock nets toggle at their own rate.
if {$corner eq "typ"} {
  set_power_activity -global -activity $::env(BOMRELL_ACTIVITY) -clock [get_clocks ref_clk]
  report_power -digits 4 >> $report
  figure power_mw [expr {1e3 * [lindex [sta::design_power [sta::cmd_scene]] 3]}]
}
