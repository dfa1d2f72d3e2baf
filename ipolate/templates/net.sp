* ipolate RC net batch: ${cell} ${related_pin} ${input_edge} to ${output_pin} into a ${shape} net (${corner}, side state ${state})
${libraries}
.temp ${temperature}

* SUPPLIES AND SIDE INPUTS
vpower vdd 0 ${vdd}
${side_sources}

* STIMULUS AND DRIVER
vin ${related_node} 0 pwl(${first_pwl})
${driver}

* NET, DRIVER PIN ${output_node} TO FAR END ${far_node}
${net}

.control
set num_threads=1
set noaskquit
save v(${related_node}) v(${output_node}) v(${far_node})
${points}
quit
.endc
.end
