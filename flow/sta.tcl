# stitia_cal timing at one corner

# Load the corner's library, the routed netlist and its parasitics
read_liberty $env(STA_LIB)
read_verilog $env(STA_RESULTS)/6_final.v
link_design stitia_cal
read_sdc $env(STA_RESULTS)/6_final.sdc
read_spef $env(STA_RESULTS)/6_final.spef

# Apply the 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report paths, slacks and DRVs
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "corner $env(STA_CORNER)"
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "drv_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
