* arc ${cell} ${corner} ${arc_name} ${pass_name}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* INPUTS
* Straight ramps, each block's sequence set by alter
${sources}

* STEP GRID
* Flat breakpoints over each move's dense span. No current flows.
vgrid alder_grid 0 pwl(${grid})

* LOAD
* An ideal capacitor on the measured output, set by each block
cload ${load_net} 0 1f

${instance}

.control
set num_threads=1
${blocks}
quit
.endc
.end
