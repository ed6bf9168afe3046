foreach name {ALDER_LIBERTY ALDER_NETLIST ALDER_TOP ALDER_POINTS ALDER_DIGITS} {
    if {![info exists ::env($name)]} {
        puts "dcalc.tcl: $name is not set"
        exit 1
    }
}
read_liberty $::env(ALDER_LIBERTY)
read_verilog $::env(ALDER_NETLIST)
link_design $::env(ALDER_TOP)

# POINTS
# One instance a point, each pin on a port named <instance>_<pin>. No clock
# is defined: report_dcalc takes a clock pin's slew from set_input_transition
# as it does a data pin's, also on rising_edge and falling_edge arcs.
set points {}
set handle [open $::env(ALDER_POINTS)]
while {[gets $handle line] >= 0} {
    if {[llength $line] != 5} {
        puts "dcalc.tcl: bad point line: $line"
        exit 1
    }
    lassign $line instance related output slew load
    set input [get_ports -quiet ${instance}_$related]
    set loaded [get_ports -quiet ${instance}_$output]
    if {[llength $input] != 1 || [llength $loaded] != 1} {
        puts "dcalc.tcl: no ports ${instance}_$related and ${instance}_$output"
        exit 1
    }
    set_input_transition $slew $input
    set_load $load $loaded
    lappend points [list $instance $related $output]
}
close $handle

# DELAY CALCULATION
foreach point $points {
    lassign $point instance related output
    puts "alder dcalc begin $instance"
    report_dcalc -from [get_pins $instance/$related] -to [get_pins $instance/$output] -digits $::env(ALDER_DIGITS)
    puts "alder dcalc end $instance"
}
