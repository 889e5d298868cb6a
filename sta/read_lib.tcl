# ------------------------------------------------------------------------------
# read_lib.tcl  Read one written Liberty and report its conditions
# ------------------------------------------------------------------------------
read_liberty $::env(ISOWAVE_LIB)

set libraries [sta::liberty_library_iterator]
while {[$libraries has_next]} {
    set library [$libraries next]
    set conditions [$library default_operating_conditions]
    if {$conditions eq "NULL"} {
        puts "isowave: [$library name] has no default operating conditions"
        continue
    }
    puts "isowave: library [$library name] temperature [$conditions temperature]\
          cells [llength [get_lib_cells [$library name]/*]]"
}
$libraries finish
puts "isowave: read done"
