* energy closure ${cell} ${corner} ${related} to ${output}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* SUPPLIES
* VSS has a source of its own so that its charge can be integrated
vdd vdd 0 ${vdd}
vss vss 0 0

* INPUT
* Settled low, one rise and one fall, each a straight ramp
v${related_net} ${related_net} 0 pwl(${input})

* STEP GRID
* Flat breakpoints over each edge. No current flows.
${grid}

* LOAD
* An ideal capacitor returned to ground through a sense source
cload ${output_net} load_return ${load}
vload load_return 0 0

${instance}

.control
set num_threads=1
tran ${tstep} ${t_end} 0 ${tmax}
${measures}
quit
.endc
.end
