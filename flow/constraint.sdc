current_design hohta_ctrl

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set bus_inputs [get_ports {bus_sel bus_write bus_addr[*] bus_wdata[*]}]
set resets [get_ports {por_n rst_n}]
set outputs [get_ports {bus_rdata[*] irq trim[*] range_sel test clk_req alarm_wake}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# bus master and fabric take 8 ns of the cycle on each side
set_input_delay -clock clk -max 8 $bus_inputs
set_input_delay -clock clk -min 1 $bus_inputs
set_output_delay -clock clk -max 8 $outputs
set_output_delay -clock clk -min 0 $outputs

# the system reset controller releases both resets on a clk edge, and the block has no
# reset synchroniser of its own, so recovery and removal are timed from these delays
set_input_delay -clock clk -max 8 $resets
set_input_delay -clock clk -min 1 $resets

# alarm is the comparator output with no relation to clk. the zero delay only keeps the
# port constrained, and the path into the first synchroniser flop is false
set_input_delay -clock clk 0 [get_ports alarm]
set_false_path -from [get_ports alarm] -to [get_cells alarm_meta*]

# alarm_wake is the alarm through one gate to the power manager, which needs no
# clock; only its mask comes from a flop, so the path from alarm itself is false
set_false_path -from [get_ports alarm] -to [get_ports alarm_wake]

# the 5% sign-off derate is set here too, so the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
