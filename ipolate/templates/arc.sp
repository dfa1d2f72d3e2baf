* ipolate arc batch: ${cell} ${related_pin} ${input_edge} to ${output_pin} (${corner}, side state ${state})
.include "${models}"
.include "${netlist}"
.temp ${temperature}

* SUPPLIES AND SIDE INPUTS
vpower vdd 0 ${vdd}
${side_sources}

* STIMULUS AND LOAD
vin ${related_node} 0 pwl(${first_pwl})
cload ${output_node} 0 ${first_load}
xdut ${ports} ${cell}

.control
set num_threads=1
set noaskquit
save v(${related_node}) v(${output_node}) i(vin)
${points}
quit
.endc
.end
