* Stand-in for the kit's transistor models: one subcircuit and its model
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
m0 d g s b sky130_fd_pr__nfet_01v8__model.0 w={w} l={l}
.ends sky130_fd_pr__nfet_01v8

.model sky130_fd_pr__nfet_01v8__model.0 nmos level=1
