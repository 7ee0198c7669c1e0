current_design plucol_seq

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {en test mode[*]}]
set controls [get_ports {sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe}]

# drivers and loads
# every control drives one transistor inverter of the channel and a short wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en test mode[*]}]
set_load 0.01 $controls

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# controls settle within 5 ns of the clock edge
# The analog phases are a whole cycle apart, so the budget only has to keep the
# controls together, well inside one cycle.
set_output_delay {*}$outside -max 95.0 $controls
set_output_delay {*}$outside -min 0.0 $controls

# asynchronous enable, test and mode
# en is the asynchronous reset, and test and mode pass through synchronisers, so
# each keeps a 5 ns bound to every flop instead of a clocked check, and no hold check.
set_input_delay {*}$outside -max 0.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_max_delay 5.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
