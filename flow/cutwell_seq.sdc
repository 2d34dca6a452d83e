# cutwell_seq constraints

current_design cutwell_seq

# 20 MHz sampling clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# 5 % derate on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the chip's control logic
set_input_delay 10.0 -clock clk [get_ports {en reset_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en reset_n}]

# Outputs into cutwell's run and vb_en ports and the ADC's ready input
set_output_delay 10.0 -clock clk [get_ports {vb_en run ready}]
set_load 0.02 [get_ports {vb_en run ready}]
