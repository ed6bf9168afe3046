* whole ${top} ${corner} T ${t_ns} ns retry ${retry}
.include "${models}"
${netlists}
.temp ${temp}

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* INPUTS
${sources}

* STEP GRID
* A flat source whose PWL corners are the simulator's breakpoints: every
* ${dense_ps} ps through the shift sequence, then the window edges. No current flows.
vgrid alder_grid 0 pwl(${grid})

* INSTANCES
${instances}

.control
set num_threads=1
echo "alder state 0 begin"
tran ${tstep} ${t_end} 0 ${tmax}
meas tran s0_w1 avg i(vdd) from=${w1_from} to=${w1_to}
meas tran s0_w2 avg i(vdd) from=${w2_from} to=${w2_to}
let s0_n1 = mean((time ge ${w1_from}) and (time le ${w1_to})) * length(time)
let s0_n2 = mean((time ge ${w2_from}) and (time le ${w2_to})) * length(time)
print s0_n1 s0_n2
${finals}
echo "alder state 0 end"
quit
.endc
.end
