# Mysplin controller constraints

current_design mysplin_ctrl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate every path by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator resets while CLK is high and decides after the falling edge.
# Its latch resolves within a few ns at every corner, so 100 ns is a generous allowance.
set_input_delay 100 -clock clk -clock_fall [get_ports cmp]

# Breakpoints are static between conversions; RST_N is released through the synchroniser
set_input_delay 200 -clock clk [get_ports {bp1[*] bp2[*] bp3[*] rst_n}]

# Code and switch controls drive the analog core and the microcontroller's registers
set_output_delay 200 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
