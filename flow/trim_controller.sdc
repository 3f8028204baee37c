# Trim controller constraints

current_design trim_controller

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
# DECIDE comes from the NOR2 latch of the skip driver, the other inputs from buffers at the macro pins.
set pin_inputs [get_ports {rst_n test trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $pin_inputs
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports decide]

# Load the outputs
# SEL drives the selector's inverter and two predecode inputs over a short wire, about 15 fF.
# CODE and DONE leave the macro and get 20 fF for the pin and the chip's wire.
set_load 0.015 [get_ports {sel[*]}]
set_load 0.020 [get_ports {code[*] done}]

# Time the inputs against the clock at the port
# DECIDE settles after the comparator's resolution (2.5 ns at most) and the latch.
set_input_delay -clock clk -max 3.0 [get_ports decide]
set_input_delay -clock clk -min 0.3 [get_ports decide]
set_input_delay -clock clk -max 2.0 $pin_inputs
set_input_delay -clock clk -min 0.1 $pin_inputs

# Time the outputs
# The selector decodes SEL and the tap settles within about 2 ns.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
