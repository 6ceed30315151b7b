# stitia_cal constraints

current_design stitia_cal

# Clock
# 1 MHz with 1 ns edges, as the benches drive it
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# Inputs
# cmp leaves the comparator's SR latch within 20 ns of the rising edge and is taken at the
# falling edge. rst_n is asynchronous, and a release in either phase is safe because only the
# cmp_en flop and the first synchronising flop move at the first edge. Its recovery and removal
# are timed for a release within 100 ns of a rising edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp rst_n}]
set_input_delay -clock clk -max 20 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]
set_input_delay -clock clk -max 100 [get_ports rst_n]
set_input_delay -clock clk -min 2 [get_ports rst_n]

# Mode pin
# wide changes at any time and enters through two synchronising flops, so its path to the first
# is not timed. Only its slew is checked, from the same driver as the other inputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports wide]
set_false_path -from [get_ports wide]

# Outputs
# d, cmp_en and done drive the TIA's own inverters. The DAC and the TIA settle for 6 Rf Cf
# (384 ns) before the next rising edge, so the outputs must arrive within 100 ns of the falling
# edge that sets them.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 400 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
