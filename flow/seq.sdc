# Sequencer constraints
current_design seq

set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports clk]

# 5% on cells and nets: early paths 5% fast, late paths 5% slow
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DATA, STROBE, RANGE1:0 and HOLD change on falling clock edges, within 2 ns.
# The release of RST_N does too; its assertion is asynchronous, and its
# release is held to the registers' recovery and removal.
set sync_inputs [get_ports {data strobe range1 range0 hold rst_n}]
set_input_delay -clock CLK -clock_fall -max 2.0 $sync_inputs
set_input_delay -clock CLK -clock_fall -min 0.0 $sync_inputs

# DONE comes from the analog ramp, asynchronous to CLK, into the two-flop
# synchroniser done_sync: its path keeps a bound of one period, with no hold check
set_max_delay $clk_period -ignore_clock_latency -from [get_ports done]
set_false_path -hold -from [get_ports done]

# outputs drive the analog macro and the outside: 2 ns of the period kept for them
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
