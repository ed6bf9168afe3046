* netlist choice ${cell} ${corner} state ${key} on the .${form} copy
.include "${models}"
.include "${netlist}"
.temp ${temp}

* SUPPLIES
* Ground on the VDD rail, as in the leakage runs, so that i(vdd) reads finely
vdd vdd 0 0
vss vss 0 ${vss}
${sources}

${instance}

.control
set num_threads=1
* more digits than the default six, so that close values stay distinct
set numdgt=12
op
let op_i = i(vdd)
let op_v = v(${observe}) - v(vss)
print op_i op_v
quit
.endc
.end
