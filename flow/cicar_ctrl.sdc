# ----------------------------------------------------------------------
# cicar_ctrl.sdc     Constraints of the conversion control
# ----------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 8.0 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set asynchronous [get_ports {EN RST_N CAL_EN}]
set latches      [get_ports {Q_A* Q_B* Q_C* Q_D*}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 $outputs

set outside [at_mean_arrival clk]

# Asynchronous inputs, each into a two-flop synchroniser: half a period at most, no hold
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Step latches decide within 2 ns of a rising edge, clear on a later one, and DOUT reads them between at F0
set_input_delay {*}$outside -max 2.0 $latches
set_input_delay {*}$outside -min 0.0 $latches

# Outputs are read on both edges by the clock gate and drivers, so each settles 2 ns before the next edge
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -max 2.0 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $outputs
