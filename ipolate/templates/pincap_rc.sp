* ipolate pin capacitance: ${cell} ${pin} ${input_edge} through ${resistance} ohm (${corner})
.include "${models}"
.include "${netlist}"
.temp ${temperature}

* SUPPLIES AND SIDE INPUTS
vpower vdd 0 ${vdd}
${side_sources}

* STEP THROUGH THE SERIES RESISTOR
vstep drive 0 pwl(${step_pwl})
rdrive drive ${pin_node} ${resistance}
cload ${output_node} 0 ${load}
xdut ${ports} ${cell}

.control
set num_threads=1
set noaskquit
tran ${step} ${stop} 0 ${step}
write ${raw} v(drive) v(${pin_node}) v(${output_node})
quit
.endc
.end
