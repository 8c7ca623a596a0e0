# fs_sequencer: 100 MHz on clk; its flip-flops take the falling (update) edge
# fs_logic's register and decoder stay hand-written SPICE outside this flow: their hold margin to the latches (design
# review DR2) is shown on transistors by the function bench at every corner, not by this SDC.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins driven through 50 ohm with 100 ps edges
set_input_transition 0.1 [all_inputs]

# d: the system changes it on clk's falling edge
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports {d[*]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {d[*]}]

# en is asynchronous: its release reaches every flip-flop's reset, and only the first synchroniser stage has a D
# that differs from its reset value, so the release needs a bound but no edge relation to clk
set_max_delay 2.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# code: taken by the register's dfxtp_1 on clk's rising edge, after fs_logic's clock leaf (clkbuf_8 then
# clkdlybuf4s25_1); setup 0.5 ns with no credit for the leaf's delay, hold 0.1 ns after the leaf's 2 ns at most
set_output_delay -clock clk -max 0.5 [get_ports {code[*]}]
set_output_delay -clock clk -min -2.1 [get_ports {code[*]}]
# ready: read by the system at the next falling edge
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports ready]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports ready]

# loads: the register's D pin and its route; ready's pin
set_load 0.01 [get_ports {code[*]}]
set_load 0.05 [get_ports ready]
