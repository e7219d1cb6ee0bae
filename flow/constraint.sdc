# ============================================================================
# constraint.sdc  -  sequencer timing, slow and fast corners
# ============================================================================
current_design sequencer

# Clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Mode inputs
# power_down and hiz are asynchronous to clk. They reach the registers only
# through the synchronisers' first stages, the asynchronous set and clear
# pins and the clock gate, so hold is not checked and setup is bounded at
# 10 ns, a fiftieth of the period.
set mode_inputs [get_ports {power_down hiz}]
set_input_delay 0 -clock clk $mode_inputs
set_max_delay 10 -ignore_clock_latency -from $mode_inputs
set_false_path -hold -from $mode_inputs

# Drive input
# drive reaches only the outputs, through gates, so it has no hold check.
set_input_delay 0 -clock clk [get_ports drive]
set_false_path -hold -from [get_ports drive]

# Outputs
# The outputs set analog switches and enables, which sample nothing, so only
# the same setup bound is kept.
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 10 -to [all_outputs]
set_false_path -hold -to [all_outputs]

# Clock gate
# The enable follows power_down and hiz asynchronously, or falls one
# clock-to-Q delay after the edge that sets the release flag, so it may cut
# a runt pulse. Every runt reaches only flip-flops whose D equals Q or that
# are held in reset, so the count's clear is not timed from the enable. The
# timer infers no gating check on the mapped gate (a21boi).
set_false_path -through [get_nets enable]
