* ipolate timed path ${corner}: ${description}
.include "${models}"
${includes}
.temp ${temperature}

* SUPPLIES
vpower vdd 0 ${vdd}

* PATH
${stages}

* STIMULUS AND LOAD
vin ${input_node} 0 pwl(${rise_pwl})
cload ${output_node} 0 ${load}

.control
set num_threads=1
set noaskquit
save v(${input_node}) v(${output_node})
tran ${step} ${stop} 0 ${step}
write ${rise_raw} v(${input_node}) v(${output_node})
destroy all
alter @vin[pwl] = [ ${fall_pwl} ]
tran ${step} ${stop} 0 ${step}
write ${fall_raw} v(${input_node}) v(${output_node})
quit
.endc
.end
