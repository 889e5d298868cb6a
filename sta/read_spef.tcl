# ------------------------------------------------------------------------------
# read_spef.tcl  Read one SPEF with its netlist and report annotation
# ------------------------------------------------------------------------------
read_liberty $::env(ISOWAVE_LIB)
read_verilog $::env(ISOWAVE_NETLIST)
link_design $::env(ISOWAVE_TOP)
read_spef $::env(ISOWAVE_SPEF)

report_parasitic_annotation
puts "isowave: nets [llength [get_nets *]]"
puts "isowave: read done"
