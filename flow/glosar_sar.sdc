# glosar_sar constraints

# Bit clock
create_clock -name clkb -period 125 [get_ports clkb]
set_clock_transition 0.1 [get_clocks clkb]

# Comparator clock, gated from clkb
# cmpclk is ~clkb & evaluate. The generated clock is combinational so that its latency follows
# the gate alone and never the evaluate register behind the enable.
create_generated_clock -name cmpclk -source [get_ports clkb] -combinational -invert [get_ports cmpclk]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clks cmp rst_n}]
set_load 0.01 [all_outputs]

# Inputs sampled by clkb
# Both change just after clkb falls. cmp comes from the comparator, which evaluates in the
# low half of clkb and decides within 3 ns. clks rises on a clkb falling edge.
set_input_delay -clock clkb -clock_fall -max 3 [get_ports {cmp clks}]
set_input_delay -clock clkb -clock_fall -min 0 [get_ports {cmp clks}]

# DAC controls settled within half a period
set_output_delay -clock clkb -max 62.5 [get_ports {dp[*] dn[*] trk drive}]
set_output_delay -clock clkb -min 0 [get_ports {dp[*] dn[*] trk drive}]

# Result outputs, a fifth of the period for the reader
set_output_delay -clock clkb -max 25 [get_ports {dout[*] dvalid}]
set_output_delay -clock clkb -min 0 [get_ports {dout[*] dvalid}]

# Asynchronous reset
# rst_n is released at any time against clkb, so its paths to the registers are bounded in
# delay rather than timed against the clock.
set_max_delay -ignore_clock_latency 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
