* ipolate design path ${corner}: ${description}
${includes}
.temp ${temperature}

* SUPPLIES
vpower vdd 0 ${vdd}

* PATH AND NETS
${body}

* STIMULUS
vin ${input_node} 0 pwl(${pwl})

.control
set num_threads=1
set noaskquit
save ${saved}
tran ${step} ${stop} 0 ${step}
write ${raw} ${saved}
quit
.endc
.end
