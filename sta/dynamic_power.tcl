foreach name {ALDER_LIBERTY ALDER_NETLIST ALDER_TOP ALDER_ACTIVITIES ALDER_CLOCK ALDER_PERIOD_PS ALDER_TRANSITION_PS} {
    if {![info exists ::env($name)]} {
        puts "dynamic_power.tcl: $name is not set"
        exit 1
    }
}
read_liberty $::env(ALDER_LIBERTY)
read_verilog $::env(ALDER_NETLIST)
link_design $::env(ALDER_TOP)

# CONSTRAINTS
# Times in ps whatever the library's unit. No wire load model is set and our
# Liberty has none, so nets carry pin capacitance alone.
set_cmd_units -time ps
create_clock -name clk -period $::env(ALDER_PERIOD_PS) [get_ports $::env(ALDER_CLOCK)]
set_input_transition $::env(ALDER_TRANSITION_PS) [all_inputs]
# an ideal clock takes its slew from here, not from the port
set_clock_transition $::env(ALDER_TRANSITION_PS) [get_clocks clk]
puts "alder time unit [sta::time_ui_sta 1.0]"

# ACTIVITIES
# OpenSTA 3.1.0 divides -density by the user time unit (time_ui_sta), so with
# ps above a density is transitions a picosecond: 0.001 for one move in a
# 1000 ps period. get_property reads it back in transitions a second. Pins on
# the clock net keep the clock's own activity (origin clock) whatever is set,
# and the clock port refuses one with a warning, so it is left to the clock.
set handle [open $::env(ALDER_ACTIVITIES)]
while {[gets $handle line] >= 0} {
    if {[llength $line] != 4} {
        puts "dynamic_power.tcl: bad activity line: $line"
        exit 1
    }
    lassign $line type name density duty
    if {$type == "pin"} {
        set objects [get_pins -quiet $name]
        set option -pins
    } elseif {$type == "port"} {
        set objects [get_ports -quiet $name]
        set option -input_ports
    } else {
        puts "dynamic_power.tcl: bad activity line: $line"
        exit 1
    }
    if {[llength $objects] != 1} {
        puts "dynamic_power.tcl: no $type $name"
        exit 1
    }
    set_power_activity $option $objects -density $density -duty $duty
}
close $handle

# READ BACK
foreach instance [get_cells *] {
    foreach pin [get_pins -of_objects $instance] {
        set direction [get_property $pin direction]
        if {$direction == "input" || $direction == "output"} {
            set full [get_full_name $pin]
            puts "alder activity $full [get_property $pin activity]"
            puts "alder slew $full [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
        }
    }
}
foreach port [all_inputs] {
    puts "alder activity [get_full_name $port] [get_property $port activity]"
}

# NETS FROM PORTS
# OpenSTA gives them no switching power, so their capacitance is printed for
# the comparison with the input sources
puts "alder nets begin"
foreach port [all_inputs] {
    report_net -digits 6 [get_full_name $port]
}
puts "alder nets end"

# POWER
puts "alder power begin"
report_power -digits 8
puts "alder power end"
puts "alder instances begin"
report_power -instances [get_cells *] -digits 8
puts "alder instances end"
