foreach name {ALDER_LIBERTY ALDER_NETLIST ALDER_TOP ALDER_DUTIES} {
    if {![info exists ::env($name)]} {
        puts "power.tcl: $name is not set"
        exit 1
    }
}
read_liberty $::env(ALDER_LIBERTY)
read_verilog $::env(ALDER_NETLIST)
link_design $::env(ALDER_TOP)

# DUTIES
# Our Liberty has no arcs, so OpenSTA carries no activity through a cell and
# an output left alone takes the default duty of 0.5. Every pin that a when
# string names gets its level here, outputs too. set_case_analysis is not
# used: report_power crashed after it in OpenSTA 3.1.0 here.
set handle [open $::env(ALDER_DUTIES)]
while {[gets $handle line] >= 0} {
    if {[llength $line] != 3} {
        puts "power.tcl: bad duty line: $line"
        exit 1
    }
    lassign $line type name duty
    if {$type == "pin"} {
        set objects [get_pins -quiet $name]
        set option -pins
    } elseif {$type == "port"} {
        set objects [get_ports -quiet $name]
        set option -input_ports
    } else {
        puts "power.tcl: bad duty line: $line"
        exit 1
    }
    if {[llength $objects] != 1} {
        puts "power.tcl: no $type $name"
        exit 1
    }
    set_power_activity $option $objects -duty $duty -density 0
}
close $handle

# READ BACK
foreach instance [get_cells *] {
    foreach pin [get_pins -of_objects $instance] {
        set direction [get_property $pin direction]
        if {$direction == "input" || $direction == "output"} {
            puts "alder activity [get_full_name $pin] [get_property $pin activity]"
        }
    }
}

# POWER
puts "alder power begin"
report_power -digits 8
puts "alder power end"
puts "alder instances begin"
report_power -instances [get_cells *] -digits 8
puts "alder instances end"
