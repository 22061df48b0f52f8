# ----------------------------------------------------------------------------
# constraint.sdc : clocks and port delays of the search logic
# ----------------------------------------------------------------------------

current_design frost_search

# ---------------------------------------------------------------- clocks
create_clock -name clk     -period 40.0 [get_ports clk]
create_clock -name vco_clk -period 2.22 [get_ports vco_clk]

# The VCO runs free of clk. Every crossing passes a two-stage synchroniser,
# or a Gray copy that is read only after the window has closed, so the two
# clocks are declared asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks vco_clk]

# ---------------------------------------------------------------- ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 $outputs

set_input_delay  -clock clk -max 2.0 $inputs
set_input_delay  -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ---------------------------------------------------------------- limits
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- derates
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late  1.05
