* acceptance ${cell} ${corner} state ${key}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* SUPPLIES
* Ground on the VDD rail, as in the transient, so that i(vdd) reads finely
vdd vdd 0 0
vss vss 0 ${vss}
${sources}

${instance}

* every internal node and output, from the transient at its end time
${nodesets}

.control
set num_threads=1
op
let op_i = i(vdd)
let op_v = v(${observe}) - v(vss)
print op_i op_v
${input_prints}
quit
.endc
.end
