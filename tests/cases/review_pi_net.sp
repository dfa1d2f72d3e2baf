* second-review pi net: ideal step through a driver resistance into C near, R, C far
vstep drive 0 pwl(0 0 1p 1)
rdriver drive near 1k
cnear near 0 0.1p
rwire near far {rwire}
cfar far 0 0.1p
.control
set num_threads=1
tran 0.2p {stop} 0 0.2p
write {raw} v(drive) v(near) v(far) i(vstep)
quit
.endc
.end
