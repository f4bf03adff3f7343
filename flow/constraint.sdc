# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of the gwarm_ctrl sequencer
# ------------------------------------------------------------------------------

current_design gwarm_ctrl

# ---------------------------------------------------------------- clock
create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# PCH_N and WDE each fan out to the 16 column cells.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.060 [get_ports {PCH_N WDE}]
set_load 0.010 [get_ports {START RD AQ0 AQ1 AQ2 AQ3}]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- inputs
# CE, WE, A0 to A3 and the release of RST_N come from registers of the
# microcontroller on the same clock. The 4 ns maximum leaves 6 ns of the cycle
# to the bus logic outside. The 0.2 ns minimum is an outside register's
# clock-to-output delay at the fast corner (about 0.13 ns) and its wiring.
set synchronous_inputs [get_ports {RST_N CE WE A0 A1 A2 A3}]
set_input_delay -clock clk -max 4.0 $synchronous_inputs
set_input_delay -clock clk -min 0.2 $synchronous_inputs

# ---------------------------------------------------------------- outputs
# The outputs drive the analog periphery, whose part of a read (cycle steps 2
# to 5) takes up to 2.45 ns at the slow corner. Against the 4.0 ns access
# limit that leaves the sequencer 1.5 ns from the clock edge, so the output
# delay is 8.5 ns.
set_output_delay -clock clk -max 8.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ---------------------------------------------------------------- DONE
# DONE comes from the self-timed pulse generator, with no relation to CLK, and
# clears the cycle register asynchronously. Its delay to the register is
# bounded at 1 ns, well inside the 3 ns of precharge that follow, and it has no
# hold or removal check because no clock launches it.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports DONE]
set_false_path -hold -from [get_ports DONE]
