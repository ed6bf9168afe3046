echo "alder state ${index} begin"
alter cload = ${load}
${alters}
tran ${tstep} ${t_end} 0 ${tmax}
${measures}
echo "alder state ${index} end"
destroy all
