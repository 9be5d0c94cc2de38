* pair, extracted by Magic
.subckt pair INN INP D1 D2 TAIL VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=
