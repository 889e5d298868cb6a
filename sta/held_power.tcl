# ------------------------------------------------------------------------------
# held_power.tcl  Internal power of one mux2_1 whose S toggles with A0 = A1 held
# ------------------------------------------------------------------------------
read_liberty $::env(ISOWAVE_LIB)
read_verilog $::env(ISOWAVE_NETLIST)
link_design mux_held
create_clock -name clk -period 10
set_input_transition $::env(ISOWAVE_SLEW) [all_inputs]
set_load 0.001 [get_ports x]

# A0 and A1 never move and sit at the same level, so X never moves
set_power_activity -input_ports {a0 a1} -activity 0 -duty $::env(ISOWAVE_LEVEL)
set_power_activity -input_ports s -activity 1.0 -duty 0.5

set power [sta::instance_power [get_cells u0] [sta::cmd_scene]]
puts "isowave: internal [lindex $power 0] switching [lindex $power 1] leakage [lindex $power 2]"
