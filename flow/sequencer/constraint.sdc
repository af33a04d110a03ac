# Sequencer constraints

current_design sequencer

# Define the bench clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Set the port conditions
# The benches drive clk and pd with 2 ns ramps, which take 1.2 ns between the
# Liberty's 20% and 80% thresholds. Each output carries about 50 fF, which is
# the clamp switches' gates and their wire.
set_input_transition 1.2 [all_inputs]
set_load 0.05 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# Bound pd's paths to 10 ns instead of leaving them untimed. Its release is
# asynchronous to clk, the two-flop synchroniser takes it, and the registers
# on gated_clk see no edge until two clk edges later, so the bound only keeps
# the set and reset tree and pd's arcs through to clamp and ready short.
set_max_delay 10 -from [get_ports pd]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
