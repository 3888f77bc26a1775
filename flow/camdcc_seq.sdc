current_design camdcc_seq

# 10 MHz
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on-chip variation on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd and rst_n are asynchronous and each passes a two-flop synchroniser
set_false_path -from [get_ports {pd rst_n}]

# en and clamp go to the macro's level shifters, ready to the system's logic on clk
set_output_delay 20.0 -clock clk [get_ports {en clamp ready}]
set_load 0.01 [get_ports {en clamp ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk pd rst_n}]
