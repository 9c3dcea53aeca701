# Controller timing at 10 MHz

current_design cim_control

set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every path by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Falling-edge sample
# The synchroniser's first stage and its enable from the phase register
# meet rising and falling edges, so those paths get half a period. That is
# ample at 10 MHz and needs no exception.

# Drive and load
# The comparator's output stage and the tile's START driver are about as
# strong as a buf_1. Each output drives one isolation and2 and its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start cmp}]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports rst_n]
set_load 0.005 [all_outputs]

# Reset release from the column's synchroniser
# RST_N is the Q of a kit flop on the column's clock pin, outside this
# block's clock tree, so its release arrives just after the rising edge.
# The early bound is that flop's fast clock-to-output delay.
set_input_delay -max 1.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.1 -clock clk [get_ports rst_n]

# Start from the tile's logic
set_input_delay -max [expr $clk_period * 0.3] -clock clk [get_ports start]
set_input_delay -min 0 -clock clk [get_ports start]

# Comparator into the synchroniser
# CMP switches at any time and the first synchroniser stage, clocked on the
# falling edge, resolves it. Only its wire is bounded, and no hold check
# applies to an input with no launch edge.
set_input_delay 0 -clock clk [get_ports cmp]
set_max_delay 5 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# Outputs to the tile and the column's switches
# CODE, VALID and READY are read by the tile on the next rising edge. The
# switch controls pass through the isolation gates, and a phase must settle
# within its first third of a clock.
set_output_delay -max [expr $clk_period * 0.3] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
