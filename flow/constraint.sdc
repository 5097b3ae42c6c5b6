# Sequencer timing
set clk_period 20.0
set port_delay 4.0

# Clock at 50 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# Ports, a fifth of the period outside
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# On-chip variation on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
