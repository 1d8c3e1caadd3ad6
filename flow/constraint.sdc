current_design nr_ctrl

# CLOCK
# 257.5 kHz, the fastest trimmed clock
set clock_period 3883.5
create_clock -name CLK -period $clock_period [get_ports CLK]

# DRIVERS AND LOADS
# A buf_1 stands for each source: the CLK buffer in nr_latch, nr_valid on RESETB and the PD pin.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {CLK PD RESETB}]

# READY drives one inverter input in the receiving block (inv_1 A, 2.24 fF at ss). The 10 fF
# load covers that pin and its route with room to spare.
set_load 0.010 [get_ports READY]

# PORT DELAYS
set outside [expr {0.2 * $clock_period}] ;# a fifth of the period for the logic outside
set_input_delay -clock CLK -max $outside [get_ports {PD RESETB}]
set_input_delay -clock CLK -min 0 [get_ports {PD RESETB}]
set_output_delay -clock CLK -max $outside [get_ports READY]
set_output_delay -clock CLK -min 0 [get_ports READY]

# The clear is released asynchronously, because CLK starts as PD falls. Removal is not checked
# since the first stage takes a constant one, so a release at any phase adds one edge at most.
# Recovery stays as the bound on the clear's path.
set_false_path -hold -from [get_ports {PD RESETB}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
