# decimator timing

set period 488.28125
set io_delay [expr {0.2 * $period}]

# 2.048 MHz modulator clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# ports
set_input_delay $io_delay -clock clk [get_ports {rst_n bit_in}]
set_output_delay $io_delay -clock clk [all_outputs]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
