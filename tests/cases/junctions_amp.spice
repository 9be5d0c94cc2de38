* amp: a small amplifier as drawn, one line per unit finger with its dummies on the rails

.subckt amp VDD VSS INP INN OUT IABC
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_1 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_1 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_1 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA1_1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA2_1 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XDUMMY_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
.ends amp
