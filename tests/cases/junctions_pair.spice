* pair: two units each of M1 and M2 between two dummies, each 4 um finger with 0.31 um of diffusion a side

.subckt pair INN INP D1 D2 TAIL VSS
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_1 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 as=1.24 ad=1.24 ps=8.62 pd=8.62
XM2_2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_2 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
.ends pair

* the same pair with M1 on one line of two
.subckt pair_multiplier INN INP D1 D2 TAIL VSS
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=2 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_1 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
.ends pair_multiplier
