* ipolate pin capacitance by ngspice measure: ${cell} ${pin} ${input_edge} (${corner})
.include "${models}"
.include "${netlist}"
.temp ${temperature}

* SUPPLIES AND SIDE INPUTS
vpower vdd 0 ${vdd}
${side_sources}

* STIMULUS THROUGH A CURRENT SENSE
vdrive drive 0 pwl(${pwl})
vsense drive ${pin_node} 0
cload ${output_node} 0 ${load}
xdut ${ports} ${cell}

.control
set num_threads=1
set noaskquit
tran ${step} ${stop} 0 ${step}
meas tran pin_charge integ i(vsense) from=${start} to=${end}
echo "ipolate_charge $$&pin_charge"
quit
.endc
.end
