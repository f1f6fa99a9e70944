# pdctl constraints

create_clock -name clk -period 2.0 [get_ports clk]
set_input_transition 0.03 [get_ports clk]
set_input_transition 0.1 [get_ports {pd rst_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Each output drives a kit inverter or buffer placed beside the controller (10.6 fF for an
# sg13g2_inv_4) and a few um of wire. The wire to the channel is after that cell, as in the
# powerdown bench.
set_load 0.015 [all_outputs]

# pd and rst_n are asynchronous, so they are bounded rather than timed to the clock. pd enters
# a two-flop synchroniser. After rst_n rises, every register but the first synchroniser stage
# keeps its reset value through the next rising edge, so a release that reaches all of them
# within half a period is safe at any phase.
set_input_delay 0.0 -clock clk [get_ports {pd rst_n}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# Output delays are what each receiver needs before the next clock edge.
# clk_en rises and falls from a falling-edge register, and clkgen's pd_n must settle before
# the next rising edge. The powerdown bench parks and releases cleanly at every corner with
# clk_en crossing mid-rail 0.65 ns after the falling edge (0.60 ns delay and a 100 ps ramp),
# and misses the park at ss_hot with 0.70 ns, so clk_en gets 0.65 ns after the falling edge.
set_output_delay 0.35 -clock clk [get_ports clk_en]
# ready is read with the held sample 0.95 ns after the falling edge, 0.05 ns before the next
# rising edge. The receiver is taken to be a kit flip-flop (sg13g2_dfrbpq_1), which needs about
# 0.2 ns of setup at the slow Liberty corner, so ready must settle 0.75 ns after the falling edge.
set_output_delay 0.25 -clock clk [get_ports ready]
set_output_delay 0.0 -clock clk [get_ports bias_en]
