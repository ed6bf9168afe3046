echo "alder state ${index} begin"
${alters}
tran ${tstep} ${t_end} 0 ${tmax}
${relative}
meas tran s${index}_w1 avg i(vdd) from=${w1_from} to=${w1_to}
meas tran s${index}_w2 avg i(vdd) from=${w2_from} to=${w2_to}
let s${index}_n1 = mean((time ge ${w1_from}) and (time le ${w1_to})) * length(time)
let s${index}_n2 = mean((time ge ${w2_from}) and (time le ${w2_to})) * length(time)
print s${index}_n1 s${index}_n2
${input_measures}
${level_measures}
${write_measure}
${node_measures}
echo "alder state ${index} end"
destroy all
