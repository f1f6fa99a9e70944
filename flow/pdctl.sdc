# pdctl constraints

create_clock -name clk -period 2.0 [get_ports clk]
set_input_transition 0.03 [get_ports clk]
set_input_transition 0.1 [get_ports {pd rst_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An sg13g2_inv_4 and 20 fF of wire on each output
set_load 0.031 [all_outputs]

# pd and rst_n are asynchronous, so they are bounded rather than timed to the clock. pd enters
# a two-flop synchroniser. After rst_n rises, every register but the first synchroniser stage
# keeps its reset value through the next rising edge, so a release that reaches all of them
# within half a period is safe at any phase.
set_input_delay 0.0 -clock clk [get_ports {pd rst_n}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# Output delays are what each receiver needs before the next clock edge.
# clk_en rises from a falling-edge register, and clkgen's pd_n then takes about 0.4 ns to pass
# 0.9 V, which it must do before the next track phase starts. So clk_en gets 0.4 ns after the
# falling edge.
set_output_delay 0.6 -clock clk [get_ports clk_en]
# clk_en falls from a rising-edge register, and pd_n then takes about 0.9 ns to fall below
# 0.3 V, which it must do before the next rising edge. So clk_en gets until the falling edge.
set_output_delay 0.0 -clock clk -clock_fall -add_delay [get_ports clk_en]
# ready is read with the held sample, 0.95 ns after the falling edge
set_output_delay 0.05 -clock clk [get_ports ready]
set_output_delay 0.0 -clock clk [get_ports bias_en]
