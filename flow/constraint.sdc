# Sequencer timing constraints

source /opt/signoff/sdc.tcl

# Clock
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Output budgets
set outputs [get_ports {en_bias settle en_core ready}]
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.4 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# en and amp_ok go to two-flop synchronisers, so they get a bounded delay to the first stage and no hold check.
# rst_n clears every register asynchronously. On the first edge after its release only the first synchroniser
# stages can change, because everything else reloads its reset value while the synchronised en is low, so its
# release is bounded the same way and has no removal check.
set asynchronous [get_ports {en amp_ok rst_n}]
set_max_delay -ignore_clock_latency [expr {0.2 * $period}] -from $asynchronous
set_false_path -hold -from $asynchronous
