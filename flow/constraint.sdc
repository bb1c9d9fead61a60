current_design pemwake_logic

set clk_period 25.0
set tck_period 500.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name tck -period $tck_period [get_ports tck]

# the clock mux passes one of the two, and tm changes only while both are low
set_clock_groups -logically_exclusive -group clk -group tck

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set inputs [get_ports {code[*] tm rst_n}]
set outputs [get_ports {q[*] t[*] b[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk tck}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports pd]
set_load 0.010 $outputs
# dclk has no output delay: its race against t and b at the driver latches is checked on transistors
set_load 0.150 [get_ports dclk]

set_input_delay -clock clk -max [expr {$clk_period * $io_share}] $inputs
set_input_delay -clock clk -min 0 $inputs -add_delay
set_input_delay -clock tck -max [expr {$tck_period * $io_share}] $inputs -add_delay
set_input_delay -clock tck -min 0 $inputs -add_delay

# the driver latches open on the falling edge of dclk, so the code must settle in the high phase
set_output_delay -clock clk -clock_fall -max 1.0 $outputs
set_output_delay -clock clk -min 0 $outputs -add_delay
set_output_delay -clock tck -clock_fall -max 1.0 $outputs -add_delay
set_output_delay -clock tck -min 0 $outputs -add_delay

# pd comes from the power controller with no clock of ours; each clock gate's latch takes it
# only while that clock is low, and the datasheet states the window around a rising edge
set_false_path -from [get_ports pd]

set_max_transition 1.5 [current_design]
