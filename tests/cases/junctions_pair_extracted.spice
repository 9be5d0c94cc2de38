* pair, extracted by Magic
.subckt pair INN INP D1 D2 TAIL VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=4.96 ps=34.48 w=4 l=2
X2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0 ps=0 w=4 l=2
X4 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X5 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
Cw0 D1 D2 2.10548e-15
Cw1 D1 INN 1.192e-14
Cw2 TAIL VSS 6.4015e-15
.ends pair

* M2's sources on a net of their own
.subckt pair_split_tail INN INP D1 D2 TAIL TAIL_B VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=4.96 ps=34.48 w=4 l=2
X2 D2 INP TAIL_B VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0 ps=0 w=4 l=2
X4 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X5 D2 INP TAIL_B VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
.ends pair_split_tail
