* ipolate model load: ${cell} at ${corner}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
vpower vdd 0 ${vdd}
.control
set num_threads=1
op
quit
.endc
.end
