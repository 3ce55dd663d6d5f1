# CLOCK
# TCK at 10 MHz. The register shifts and applies on the rising edge and closes the
# switches on the falling edge, so the two toggles see half-period paths.
set period 100.0

create_clock -name tck -period $period [get_ports tck]
set_clock_uncertainty 0.25 [get_clocks tck]
set_clock_transition 0.15 [get_clocks tck]

# TESTER INPUTS
set tester_inputs [get_ports {tdi update rst_n}]

set_input_delay -max [expr {0.3 * $period}] -clock tck $tester_inputs
set_input_delay -min [expr {0.1 * $period}] -clock tck $tester_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $tester_inputs
set_input_transition 0.5 [get_ports tck]

# TEST DATA OUTPUT
set_output_delay -max [expr {0.3 * $period}] -clock tck [get_ports tdo]
set_output_delay -min 0 -clock tck [get_ports tdo]
set_load 0.05 [get_ports tdo]

# SWITCH CONTROLS
# The analog switches settle in hundreds of ns, so the controls get a loose budget.
# Lines launched on the falling edge still have 30 ns to the next rising edge.
set switch_controls [get_ports {sel[*] observe observe_low output_switch force_path bus_pulldown}]

set_output_delay -max [expr {0.2 * $period}] -clock tck $switch_controls
set_output_delay -min 0 -clock tck $switch_controls
set_load 0.1 $switch_controls

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
