# ----------------------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of kaus2d_seq
# ----------------------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------------------------
set period 1000.0
set budget 20.0
create_clock -name clk -period $period [get_ports clk]

# Setup uncertainty allows for jitter of the CLK source, hold uncertainty for skew at the pin
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ----------------------------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------------------------
# Port environment
# ----------------------------------------------------------------------------------------------
# 2 ns edges as in the testbenches, and a level shifter with its wire on each output
set_input_transition 2.0 [get_ports {clk en}]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------------------------
# Registered outputs
# ----------------------------------------------------------------------------------------------
# sen and pre must settle within the budget after the CLK rise that changes them, ready after
# the CLK fall. The budget counts from the tree's mean arrival at the flops.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$period - $budget}] [get_ports {sen pre}]
set_output_delay {*}$outside -min 0.0                        [get_ports {sen pre}]
set_output_delay {*}$outside -clock_fall -max [expr {$period - $budget}] [get_ports ready]
set_output_delay {*}$outside -clock_fall -min 0.0                        [get_ports ready]

# ----------------------------------------------------------------------------------------------
# Asynchronous enable
# ----------------------------------------------------------------------------------------------
# en is asynchronous to CLK. Its fall clears every flop at once and its rise is taken in by the
# two-flop synchroniser, while the later flops still hold 0 on their D pins. Its paths (the
# recovery of each flop and pd) get a bound instead of clock checks.
set_input_delay 0.0 -clock clk [get_ports en]
set_output_delay 0.0 -clock clk [get_ports pd]
set_max_delay $budget -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ----------------------------------------------------------------------------------------------
# Gated clock
# ----------------------------------------------------------------------------------------------
# clka is CLK gated by the release flop, so both CLK edges reach it. The path from the CLK pin
# gets the bound, and the gate's enable is timed against the clock.
set_output_delay 0.0 -clock clk [get_ports clka]
set_max_delay $budget -from [get_ports clk] -to [get_ports clka]
