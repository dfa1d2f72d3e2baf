* RC step response, 1 kohm into 1 pF
vstep in 0 pwl(0 0 20p 0 21p 1.8)
rseries in out 1k
cload out 0 1p

.control
set num_threads=1
set noaskquit
tran 1p 8n 0 1p
write rc_step.raw v(in) v(out) i(vstep)
quit
.endc
.end
