* unit_rnd: one segment of res_generic_nd, written by diggmid.netlist

.subckt unit_rnd R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20
.ends unit_rnd
