# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The outputs drive the core's buf_1 and buf_2 through a short route.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT DELAYS
# Budgets count from the registers' mean clock arrival, which exists once the
# tree is built; before that they count from the ideal clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.0 [get_ports {hold[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {hold[*]}]
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS ENABLE
# EN clears the synchroniser and gates the outputs with no relation to the
# clock, so its paths keep a bound of half a period, output budget included,
# and no hold check. The zero input delay only starts the paths.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
