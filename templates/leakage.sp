* leakage ${cell} ${corner} pass ${pass_name}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* INPUTS
${sources}

* STEP GRID
* A flat source whose PWL corners are the simulator's breakpoints: every
* ${dense_ps} ps through the writes, then the window edges. No current flows.
vgrid alder_grid 0 pwl(${grid})

${instance}

.control
set num_threads=1
${states}
quit
.endc
.end
