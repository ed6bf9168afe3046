* closure ${cell} ${corner} state ${key}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* SUPPLIES
* Ground on the VSS rail, where i(vss) and the inputs read finely. This run
* is a second reading of the supply current beside the acceptance .op.
vdd vdd 0 ${vdd}
vss vss 0 0
${sources}

${instance}

* every internal node and output, from the transient at its end time
${nodesets}

.control
set num_threads=1
op
let op_closure = -(${closure_sum})
let op_v = v(${observe})
print op_closure op_v
quit
.endc
.end
