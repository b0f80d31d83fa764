# pll_ctrl constraints

set clk_period 10.0
set fdiv_period 3.333

# Clocks
# fdiv reaches about 280 MHz in the fastest band at ff, so it is constrained at 300 MHz.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set bus_inputs [get_ports {enable sel we addr[*] wdata[*]}]
set_input_delay -clock clk -max 2.0 $bus_inputs
set_input_delay -clock clk -min 0.1 $bus_inputs

# lockdet's capture flop changes inwin 0.19 to 0.38 ns after the falling ref edge (ff to ss), so the
# input is timed from the falling clk edge with room for the route.
set_input_delay -clock clk -clock_fall -max 0.6 [get_ports inwin]
set_input_delay -clock clk -clock_fall -min 0.15 [get_ports inwin]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asserted at any time and released through the two-flop reset synchroniser, so it is held to a path
# delay with no hold check. Its zero input delay only clocks it, so that no input is left unclocked.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings between clk and fdiv
# The gate reaches fdiv through the two-flop synchronisers, and the counter clear is released a clk cycle before
# the gate opens. The counts are read in the clk domain only after the gate has been shut for four clk cycles.
# Each direction keeps a bound of one period of the clock it is captured by, and neither gets a hold check.
set_max_delay $fdiv_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fdiv]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk]
