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

proc shared_count {cells others} {
  set names [lmap cell $others { get_full_name $cell }]
  set count 0
  foreach cell $cells {
    if {[get_full_name $cell] in $names} { incr count }
  }
  return $count
}

# SETUP AND THE FINE PATH
if {$corner eq "slow"} {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -digits 3 >> $report
  figure setup_slack_ns [worst_slack -max]

  set capture {}
  foreach cell [all_registers -cells -rise_clock ref_clk] {
    if {[string match {tdc_capture_q*} [get_full_name $cell]]} { lappend capture $cell }
  }
  set fine_registers [get_fanin -to [get_ports {fine[*]}] -startpoints_only -only_cells]

  # Count only the registers that the path joins, so that a capture or fine
  # register cut off from the other side fails the run.
  set capture_outputs [get_pins -of_objects $capture -filter "direction == output"]
  set fine_inputs [get_pins -of_objects $fine_registers -filter "direction == input"]
  set starts [get_fanin -to $fine_inputs -startpoints_only -only_cells]
  set ends [get_fanout -from $capture_outputs -endpoints_only -only_cells]
  figure fine_path_starts [shared_count $capture $starts]
  figure fine_path_ends [shared_count $fine_registers $ends]

  report_checks -from $capture -to $fine_registers -path_delay max \
    -format full_clock_expanded -digits 3 >> $report
  set paths [find_timing_paths -from $capture -to $fine_registers -path_delay max]
  if {[llength $paths] == 0} { error "no timed path from the capture to the fine registers" }
  figure fine_path_slack_ns [sta::time_sta_ui [[lindex $paths 0] slack]]
}

# HOLD
if {$corner eq "fast"} {
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -digits 3 >> $report
  figure hold_slack_ns [worst_slack -min]
}

# POWER
# Every data net is given the same activity, in transitions a ref_clk cycle,
# high half the time. The clock nets toggle at their own rate, and a gated clock
# as OpenSTA's clock-gate model gives it from that of the clock and the enable.
# OpenSTA propagates no activity while a global one is set, and every pin behind
# a clock gate would then read the full clock rate. The global activity is
# therefore used only to find the data pins, which then get it one by one.
if {$corner eq "typ"} {
  set activity $::env(BOMRELL_ACTIVITY)
  set ref_clk [get_clocks ref_clk]
  set_power_activity -global -activity $activity -clock $ref_clk
  set data_pins {}
  foreach pin [get_pins -hierarchical *] {
    if {[lindex [get_property $pin activity] 2] eq "global"} { lappend data_pins $pin }
  }
  set data_ports {}
  foreach port [all_inputs] {
    if {[lindex [get_property $port activity] 2] eq "global"} { lappend data_ports $port }
  }
  unset_power_activity -global
  set_power_activity -pins $data_pins -activity $activity -duty 0.5 -clock $ref_clk
  set_power_activity -input_ports $data_ports -activity $activity -duty 0.5 -clock $ref_clk

  report_power -digits 4 >> $report
  figure clock_gates [llength [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]]
  figure power_mw [expr {1e3 * [lindex [sta::design_power [sta::cmd_scene]] 3]}]
}
