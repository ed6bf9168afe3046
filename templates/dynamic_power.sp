* dynamic power ${top} ${corner} period ${period_ps} ps grid ${spacing_ps} ps, fill ${fill_spacing_ps} ps
.include "${models}"
${netlists}
.temp ${temp}
* The default sparse solver lost the operating point of the whole .sp
* netlist after 775 CPU s; KLU finds it in seconds
.option klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* INPUTS
${sources}

* STEP GRID
* A flat source whose PWL corners are the simulator's breakpoints about
* every input move. No current flows.
vgrid alder_grid 0 pwl(${grid})

* INSTANCES
${instances}

.control
set num_threads=1
echo "alder state 0 begin"
tran ${tstep} ${t_end} 0 ${tmax}
${measures}
echo "alder state 0 end"
quit
.endc
.end
