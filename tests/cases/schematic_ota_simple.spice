* ota: the sized amplifier of designs/ota.sized.toml, one line per unit finger, written by diggmid.netlist

.subckt ota VDD VSS INP INN OUT IABC
XM1_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_2 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_3 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_4 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_5 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_6 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_7 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_8 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_9 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_10 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_11 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_12 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_13 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_14 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_15 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM1_16 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_1 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_3 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_4 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_5 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_6 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_7 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_8 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_9 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_10 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_11 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_12 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_13 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_14 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_15 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XM2_16 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_1 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_2 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_3 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_4 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_5 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_6 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_7 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT1_8 IABC IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_1 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_2 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_3 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_4 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_5 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_6 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_7 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_8 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_9 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMT2_10 TAIL IABC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA1_1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA1_2 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA1_3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA1_4 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA2_1 DC D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA2_2 DC D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA2_3 DC D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMA2_4 DC D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB1_1 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB1_2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB1_3 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB1_4 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB2_1 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB2_2 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB2_3 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMB2_4 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_1 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_2 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_3 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_4 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_5 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_6 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_7 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC1_8 DC DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_1 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_2 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_3 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_4 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_5 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_6 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_7 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
XMC2_8 OUT DC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
.ends ota
