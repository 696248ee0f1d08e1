current_design nbq_cal

# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS
# rst_n, start, manual and code_in come from SoC registers on clk, and cmp from the comparator's latch at the
# same edge. Each arrives within a third of the period, and no sooner than 1 ns after the edge.
set clocked_inputs [get_ports {rst_n start cmp manual code_in[*]}]
set_input_delay -max 10.0 -clock clk $clocked_inputs
set_input_delay -min 1.0 -clock clk $clocked_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# POWER-DOWN
# pd may change at any time, so its synchroniser and its combinational gating of the outputs are not timed.
# The search's commit flop samples stop_held as the first stage of a synchroniser, and the start request reads it
# only while stop_sync holds the launch, so neither needs a timed path from pd.
set_false_path -from [get_ports pd]

# OUTPUTS TO THE ANALOG MACRO
# The outputs keep 5 ns of the period for the wiring into the macro and the comparator's setup to its strobe edge.
# swap toggles on the edge that begins a drive period, and the search counts no strobe of that edge, so the
# comparator's hold on swap is left at the minimum delay of 0 ns.
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
