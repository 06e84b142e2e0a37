# Sequencer timing: the internal 20 MHz clock, both edges used
current_design sequencer

set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drivers and loads
# CLK comes from the clkinv_1 behind the NAND2 at the pin. CKE, PRE and RUN see a few fF of
# wire and one latch gate in the phase generator, and PG leaves the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_1 -pin Y [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {EN PORB DEC}]
set_load 0.005 [get_ports {CKE PRE RUN}]
set_load 0.02 [get_ports PG]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DEC
# The comparator decides about 5 ns after the rising edge and the SR latch follows, so we
# allow DEC 10 ns to settle and expect no change before 2 ns. It is sampled on the falling edge.
set_input_delay -clock clk -max 10.0 [get_ports DEC]
set_input_delay -clock clk -min 2.0 [get_ports DEC]

# EN and PORB
# Both are asynchronous. Their release passes the two-stage synchroniser, so they need only a
# bound against the reset pins and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {EN PORB}]
set_false_path -hold -from [get_ports {EN PORB}]

# CKE, PRE and RUN
# The phase generator takes them in latches that are transparent while CLK is low and close
# at the rising edge, so they must settle 2 ns before that edge and must not change before it.
set_output_delay -clock clk -max 2.0 [get_ports {CKE PRE RUN}]
set_output_delay -clock clk -min 0.0 [get_ports {CKE PRE RUN}]

# PG
# PG leaves the macro as a level that the customer's logic reads without our clock, so it
# needs only a bound.
set_max_delay 10.0 -ignore_clock_latency -to [get_ports PG]
set_false_path -hold -to [get_ports PG]
