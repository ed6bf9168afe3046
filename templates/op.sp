* acceptance ${cell} ${corner} state ${key}
.include "${models}"
.include "${netlist}"
.temp ${temp}

vdd vdd 0 ${vdd}
vss vss 0 0
${sources}

${instance}

* every internal node, from the transient at its end time
${nodesets}

.control
set num_threads=1
op
let op_i = i(vdd)
let op_v = ${observe}
print op_i op_v
${input_prints}
quit
.endc
.end
