* ipolate RC tree: ${cell} ${related_pin} ${input_edge} to ${output_pin} into tree ${tree} (${corner}, side state ${state})
${libraries}
.temp ${temperature}

* SUPPLIES AND SIDE INPUTS
vpower vdd 0 ${vdd}
${side_sources}

* STIMULUS AND DRIVER
vin ${related_node} 0 pwl(${pwl})
${driver}

* TREE FROM THE DRIVER PIN ${output_node}
${net}

.control
set num_threads=1
set noaskquit
save ${saved}
tran ${step} ${stop} 0 ${step}
write ${raw} ${saved}
quit
.endc
.end
