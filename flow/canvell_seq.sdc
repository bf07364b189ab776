# CLOCK
# The host's 1 MHz clock
create_clock -name clk -period 1000 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# The host's 2 ns edges, taken 20 to 80% as the library measures slew
set_input_transition 1.2 [all_inputs]

# Each output enters its output cell through an inverter of inv_1's size (2.3 fF),
# and about 3 fF is allowed for the wire to it
set_load 0.005 [all_outputs]

# OUTPUTS
# The phases are one cycle apart. An output that lands in the first half of its
# cycle keeps half a cycle between S1, S2 and S3 for the output cells and the
# switch drivers on VDDA.
set_output_delay -clock clk -max 500 [all_outputs]

# The analog blocks latch nothing, so an output may change right after the edge
set_output_delay -clock clk -min 0 [all_outputs]

# POWER-DOWN
# PD is asynchronous to CLK, so it gets a bound instead of a clock. Its release can
# only change pd_sync[0], because every other flop loads its cleared value until
# pd_sync[1] has risen, and the two-stage synchroniser absorbs a release close to an
# edge. A tenth of a cycle keeps the release well inside one cycle at every flop,
# and removal is not checked.
set_max_delay 100 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports pd]
