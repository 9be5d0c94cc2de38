* shared, extracted by Magic
.subckt shared IN OUT TAIL VSS
X0 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=9 as=1.24 ps=8.62 w=4 l=2
X1 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=1.24 ps=8.62 w=4 l=2
.ends shared
