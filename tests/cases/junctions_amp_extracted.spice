* amp, extracted by Magic
.subckt amp VDD VSS INP INN OUT IABC
X0 VSS__label0xt3 VSS__label0xt1 VSS__label0xt2 VSS__label0xt0 sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0 ps=0 w=4 l=2
X1 d1__a_120_356t4 INN__label2xt1 tail__a_900_356t2 VSS__label0xt0 sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62
+ as=1.24 ps=8.62 w=4 l=2
X2 OUT__label5xt7 INP__label3xt1 tail__a_900_356t5 VSS__label0xt4 sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
X3 VSS__label0xt9 VSS__label0xt7 VSS__label0xt8 VSS__label0xt4 sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0 ps=0 w=4 l=2
X4 IABC__label4xt11 IABC__label4xt10 VSS__label0xt38 VSS__label0xt37 sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1
X5 tail IABC__label4xt22 VSS__label0xt34 VSS__label0xt33 sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=1
X6 d1 d1__a_2562_7007t22 VDD__label1xt18 VDD__label1xt12 sky130_fd_pr__pfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=4
X7 OUT d1__a_2562_7007t26 VDD__label1xt13 VDD__label1xt12 sky130_fd_pr__pfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=4
X8 VDD__label1xt34 VDD__label1xt32 VDD__label1xt33 VDD__label1xt25 sky130_fd_pr__pfet_01v8_lvt ad=1.24 pd=8.62 as=0 ps=0 w=4 l=4
R0 tail__a_900_356t2 tail 0.52
R1 tail__a_900_356t5 tail 0.61
R2 d1__a_120_356t4 d1 1.93
R3 d1__a_2562_7007t22 d1 0.44
R4 d1__a_2562_7007t26 d1 0.45
R5 OUT__label5xt7 OUT 2.07
C0 d1 VSS 1.2e-16
Cw1 tail VSS 3.4e-16
.ends amp
