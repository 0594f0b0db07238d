# mode_ctrl constraints

current_design mode_ctrl

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bound the asynchronous inputs
# mode, tune and the release of rst_n and pd pass through two-stage synchronisers,
# so they get a one-period bound and no hold check.
set asynchronous_inputs [get_ports {mode[*] tune[*] rst_n pd}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Budget the switch controls
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
