* RC step into a subcircuit that is never defined
vstep in 0 pwl(0 0 20p 0 21p 1.8)
rseries in out 1k
xload out 0 no_such_cell

.control
set num_threads=1
set noaskquit
tran 1p 2n 0 1p
write undefined_subckt.raw v(in) v(out)
quit
.endc
.end
