* acceptance ${cell} ${corner} state ${key}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* LEAKAGE COPY
* Ground on the VDD rail, as in the transient, so that i(vdd) reads finely
vdd vdd 0 0
vss vss 0 ${vss}
${sources}
${instance}

* CLOSURE COPY
* Ground on the VSS rail, where i(vss) and the inputs read finely. The two
* copies share only ground and start from the same node voltages.
vdd_c vdd_c 0 ${vdd}
vss_c vss_c 0 0
${closure_sources}
${closure_instance}

* every internal node of both copies, from the transient at its end time
${nodesets}

.control
set num_threads=1
op
let op_i = i(vdd)
let op_v = v(${observe}) - v(vss)
print op_i op_v
let op_closure = -(${closure_sum})
print op_closure
${input_prints}
quit
.endc
.end
