* off current ${corner} ${sense} sense
.include "${models}"
.temp ${temp}
* The default abstol of 1 pA is as large as the smallest currents read here,
* and the device's internal drain and source nodes would close only to it.
.option abstol=${abstol}

* SUPPLY
vdd vdd 0 ${vdd}

* DEVICES
${branches}

.control
set num_threads=1
op
${prints}
quit
.endc
.end
