# adc_control at 4 kS/s (CLK at 256 kHz)
current_design adc_control

set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The comparators latch on the falling edge inside clock 7 and settle within 1 us at ss, and the
# decisions are read on the next rising edge.
set comparators [get_ports {cmp_a_hi cmp_a_lo cmp_b_hi cmp_b_lo}]
set_input_delay -clock clk -clock_fall -max 1000 $comparators
set_input_delay -clock clk -clock_fall -min 0 $comparators

# PD, RST_N, RATE and CH are asynchronous to CLK. They still get a fifth of the clock as a budget,
# so that their paths to the flops' data and reset pins stay bounded and get hold repair.
set pins [get_ports {rst_n pd rate_in ch[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $pins
set_input_delay -clock clk -min 0 $pins

# switch drivers and level shifters
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
