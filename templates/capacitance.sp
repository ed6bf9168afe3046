* capacitance ${cell} ${corner} ${analysis_name}
.include "${models}"
.include "${netlist}"
.temp ${temp}
* SPARSE fails the .op of two DHLx1 instances with CLK high, KLU converges
.option klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* INPUTS
${sources}

* STEP GRID
* A flat source whose PWL corners are the simulator's breakpoints: dense
* through the writes and around every toggle, finest over the measured edges.
* No current flows.
${grid}

* CELLS
${instances}

${nodesets}

.control
set num_threads=1
${control}
quit
.endc
.end
