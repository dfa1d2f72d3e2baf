* RC step whose write names a node that is not in the circuit
vstep in 0 pwl(0 0 20p 0 21p 1.8)
rseries in out 1k
cload out 0 1p

.control
set num_threads=1
set noaskquit
tran 1p 2n 0 1p
write missing_node.raw v(in) v(nowhere)
quit
.endc
.end
