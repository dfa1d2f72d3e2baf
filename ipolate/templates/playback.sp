* ipolate driver model playback: ${title}

* SOURCE BEHIND ITS RESISTANCE
vsource source 0 pwl(${pwl})
${resistor}

* NET FROM THE DRIVER PIN ${driver_node}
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
