# kapseg_ctrl at 1 MHz on DVDD
source /opt/signoff/sdc.tcl

current_design kapseg_ctrl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
# cycle jitter of the chip's 1 MHz clock
set_clock_uncertainty -setup 2.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
# chip clock buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# every kit cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set level_shifted [get_ports {core_ok c[*]}]
set outputs [get_ports {u[*] ready}]

# level_down's last hv inverter: 10-90 % edges of 0.6 to 2.4 ns
set_input_transition -min 0.6 $level_shifted
set_input_transition -max 2.4 $level_shifted
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports en]

# a kit sg13g2_buf_1 (2.3 fF) and its wire
set_load 0.010 $outputs

# Budgets count from the registers' mean clock arrival, which the tree moves, so the flow reads this
# file again once the tree is built.
set outside [at_mean_arrival clk]

# The inputs are asynchronous and each passes two flops, so their delay only keeps the wires short.
# It is level_down's own delay, 0.94 to 3.42 ns over the corners, as if its input moved on the edge.
set_input_delay {*}$outside -min 0.9 [get_ports {en core_ok c[*]}]
set_input_delay {*}$outside -max 3.5 [get_ports {en core_ok c[*]}]

# The outputs set analog units through a kit buffer and level_up (up to 3.4 ns), and no register
# takes them, so 5 ns is kept for that path and no hold time.
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -max 5.0 $outputs
