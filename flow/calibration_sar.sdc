# calibration_sar constraints, for the flow and for the timing of the routed block

current_design calibration_sar

# The bench clock is 10 MHz. We time the logic at 10 ns instead, so that the slack is the margin
# of the logic itself; at 100 ns every path would pass by tens of ns whatever the netlist.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides on the rising edge and its latch has settled within 30% of the period.
# The host releases rst_n with a rising edge too, so both are timed to the falling edge that
# samples them.
set inputs [get_ports {replica_high rst_n}]
set_input_delay -clock clk -max [expr {0.3 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The code and compare_enable move on the falling edge and must reach the DAC and the
# comparator's clock gate 30% of the period ahead of the next rising edge.
set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
