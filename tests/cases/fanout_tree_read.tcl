# ------------------------------------------------------------------------------
# fanout_tree_read.tcl  OpenSTA read of the fanout_tree case
# ------------------------------------------------------------------------------
set here    [file dirname [file normalize [info script]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty $liberty
read_verilog $here/fanout_tree.v
link_design  fanout_tree
read_spef    $here/fanout_tree.spef

report_net   -digits 6 fanout
report_dcalc -from u_drive/S -to u_drive/X -digits 6
