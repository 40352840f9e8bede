current_design bomrell_ctrl

# CLOCKS
set clk_period 8.0
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# div_clk is counted through the whole band search, so it is timed at the top
# of the DCO's ff range (4.48 GHz / 32 is 7.14 ns) and not at 125 MHz.
create_clock -name div_clk -period 7.0 [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# The TDC's outputs are small inverters rated for one flop input and 5 fF of
# wire. The bank codes, div_rst and bias_settle cross the DCO core (276 um), so
# they carry 50 fF of wire. The register port and the status outputs stay near
# the block.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ref_clk div_clk}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {tdc_q[*]}]
set_load 0.010 [all_outputs]
set_load 0.050 [get_ports {coarse[*] fine[*] div_rst bias_settle}]

# INPUT AND OUTPUT BUDGETS
# tdc_q settles 3.5 ns after the reference edge at the TDC and is captured at
# the next rising edge. The TDC can change right after the edge, so the minimum
# stays at 0 and the hold repair has to cover the clock tree's latency (about
# 1 ns) to the capture registers.
set port_budget [expr {0.2 * $clk_period}]
set register_inputs {}
foreach port $data_inputs {
  set name [get_full_name $port]
  if {$name ni {rst_n duty_hi} && ![string match {tdc_q*} $name]} { lappend register_inputs $port }
}
set_input_delay -max $port_budget -clock ref_clk $register_inputs
set_input_delay -min 0.0 -clock ref_clk $register_inputs
set_input_delay -max 3.5 -clock ref_clk [get_ports {tdc_q[*]}]
set_input_delay -min 0.0 -clock ref_clk [get_ports {tdc_q[*]}]
set_output_delay -max $port_budget -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]

# The debug outputs (dbg_*) are not pins of the IP. They feed the testbenches
# and, on a test chip, a register beside the block, so they have the whole
# period to the next rising edge and no budget outside the block.
set_output_delay -max 0.0 -clock ref_clk [get_ports {dbg_*}]

# ASYNCHRONOUS PATHS
# rst_n and the corrector's duty_hi enter through two-flop synchronisers, and
# the div_clk count crosses in Gray code. Each keeps a bound of one period on
# the data path, so the Gray bits cannot skew past one div_clk edge, and has
# no hold check.
set asynchronous_inputs [get_ports {rst_n duty_hi}]
set_input_delay 0.0 -clock ref_clk $asynchronous_inputs
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
