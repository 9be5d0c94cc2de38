* unit_rnd with its sizes in lower case

.subckt unit_rnd R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd w=0.42 l=20
.ends unit_rnd
