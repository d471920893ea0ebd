current_design sequencer

# CLOCK
set period 2893.5
set budget 20.0
create_clock -name clk -period $period [get_ports clk]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
# Delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set quasi_static [get_ports {en bias_ok hp_code[*] lp_code[*]}]
set from_falling [get_ports {pd ready leak_clear lp_sel[*] rst_hp rst_lp}]
set from_rising [get_ports {leak_connect hp_sel[*] rst_hp rst_lp}]

set_input_delay {*}$outside 0.0 $quasi_static

# Every output must be valid 20 ns after the edge that launches it, so the capture edge of each
# output delay is the next edge of the same sense.
set_output_delay {*}$outside -clock_fall -max [expr {$period - $budget}] $from_falling
set_output_delay {*}$outside -clock_fall -min 0.0 $from_falling
set_output_delay {*}$outside -add_delay -max [expr {$period - $budget}] $from_rising
set_output_delay {*}$outside -add_delay -min 0.0 $from_rising

# EXCEPTIONS
# en clears every register asynchronously and reaches the state only through en_meta and en_sync.
# At the first edge after its release only the synchroniser and code sampling stages and the state
# can change, and the state only from OFF to SYNC, which differ in one bit, so neither recovery nor
# removal is timed. The outputs that en forces directly follow en itself, whatever the clock.
set_false_path -from [get_ports en]

# bias_ok is asynchronous to clk and passes a two-flop synchroniser before the state uses it.
set_false_path -from [get_ports bias_ok]

# The codes are quasi-static pins, and a code is taken only after two successive samples agree.
set_false_path -from [get_ports {hp_code[*] lp_code[*]}]

# rst_hp and rst_lp are each the OR of a falling-edge flop and its rising-edge copy. Each half is
# held to the edge that launches it, so the pairings of a launch on one edge with the output delay
# of the other are false.
set_false_path -rise_from [get_clocks clk] -through [get_ports {rst_hp rst_lp}] -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through [get_ports {rst_hp rst_lp}] -rise_to [get_clocks clk]
