yosys -import

foreach name {ALDER_DESIGN ALDER_TOP ALDER_LIBERTY ALDER_MAPPED ALDER_JSON} {
    if {![info exists ::env($name)]} {
        error "map.tcl: $name is not set"
    }
}
set liberty $::env(ALDER_LIBERTY)

# DESIGN
# The library's cells as black boxes, so that hierarchy knows them
read_liberty -lib $liberty
read_verilog $::env(ALDER_DESIGN)
synth -top $::env(ALDER_TOP) -flatten

# MAPPING
# One merged library: abc needs three combinational classes in one file,
# and two -liberty files at once crashed its genlib step
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
stat -liberty $liberty

# no internal cell may be left
select -assert-none {t:$*}

# plain instance names, the same in the Verilog that OpenSTA reads and in the JSON
yosys rename -enumerate

write_verilog -noattr -noexpr $::env(ALDER_MAPPED)
write_json $::env(ALDER_JSON)
