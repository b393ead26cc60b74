current_design lock_detect

# CLOCKS
create_clock -name ref_clk -period 125.0 [get_ports ref_clk]

# fdiv runs at up to f(0)/8, about 31 MHz at the fast corner, and at three times the reference in
# the testbench's fault case, so it is timed at 32 ns.
create_clock -name fdiv -period 32.0 [get_ports fdiv]

# Both crossings go through two-flop synchronisers of Gray counts, and the watchdog reaches the
# reference domain only through the reset synchroniser's asynchronous clear.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fdiv]

# I/O
# en is an asynchronous reset, released through a synchroniser in each domain.
set_false_path -from [get_ports en]
set_output_delay 25.0 -clock ref_clk [get_ports lock]
set_load 0.01 [get_ports lock]
set_input_transition 0.2 [get_ports {ref_clk fdiv en}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
