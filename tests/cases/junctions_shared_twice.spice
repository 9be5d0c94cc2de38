* shared: two fingers of M1 on one drain diffusion 0.5 um long, given on each finger

.subckt shared IN OUT TAIL VSS
XM1_1 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=2 as=1.24 pd=9 ps=8.62
XM1_2 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=2 as=1.24 pd=9 ps=8.62
.ends shared
