# devglass_count timing

# Clocks
set clk_period 16.39
set ref_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester ports
set tester_delay [expr {0.2 * $ref_period}]
set inputs [get_ports {rst_n start win_short}]
set outputs [get_ports {scan_out done}]
set_input_delay -clock clk_ref -max $tester_delay $inputs
set_input_delay -clock clk_ref -min 0 $inputs
set_output_delay -clock clk_ref -max $tester_delay $outputs
set_output_delay -clock clk_ref -min 0 $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 $outputs

# Count readout
# The shifter loads count two reference cycles after the gate has closed, when
# the counter has been still for 200 ns, so this path is false.
set_false_path -from [get_cells {count[*}] -to [get_clocks clk_ref]

# Synchroniser crossings
# gate enters the clk domain through gate_sync, and clear and rst_n release the
# counter through arm_sync. These paths are bounded to one clk period rather
# than cut, and their hold and removal checks are dropped because the clocks
# are unrelated. start_sync and ref_reset_sync sample tester ports on clk_ref
# and stay timed.
set sync_pins [get_pins {gate_sync[0]*/D arm_sync[*/RESET_B}]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk_ref] -to $sync_pins
# The bound counts from the clk_ref edge, so rst_n gets its input delay on top
set_max_delay [expr {$tester_delay + $clk_period}] -ignore_clock_latency \
  -from [get_ports rst_n] -to $sync_pins
set_false_path -hold -from [get_clocks clk_ref] -to $sync_pins
