* leakage ${cell} ${corner} pass ${pass_name}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* SUPPLIES
* Ground sits on the VDD rail. A source on a net away from ground reads its
* current only on steps of up to 0.9 pA, because the model clamps the source
* and drain resistance to 1 mOhm (doc/method.md, Current resolution).
vdd vdd 0 0
vss vss 0 ${vss}

* INPUTS
${sources}

* STEP GRID
* A flat source whose PWL corners are the simulator's breakpoints:
* ${grid_span}, then the window edges. No current flows.
vgrid alder_grid 0 pwl(${grid})

${instance}

.control
set num_threads=1
${operating_point}
${states}
quit
.endc
.end
