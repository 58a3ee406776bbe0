# kp_tune at 50 MHz, the radio's clock.
current_design kp_tune

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs from the radio (rst_n, start, auto, b) and the comparator (cmp): the radio's pins change
# within 20 % of the period after its edge; cmp is valid 10 ns after lclk rises (the comparator
# decides in half a period). Held for at least 0 ns after the edge.
set radio_in [get_ports {rst_n start auto b[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $radio_in
set_input_delay -clock clk -min 0.0 $radio_in
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Outputs to the DAC's switches, the sensing chain and the radio: 20 % of the period outside,
# 20 fF each (gates and wiring into the analog cells).
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
