* device lines that the junction check refuses, one subckt each

.subckt todays_netlister D1 INN TAIL VSS
XM1_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1
.ends todays_netlister

.subckt without_drain_area D1 INN TAIL VSS
XM1_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=1 as=1.24 pd=8.62 ps=8.62
.ends without_drain_area

.subckt unit_suffix D1 INN TAIL VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24p pd=8.62 as=1.24 ps=8.62 w=4 l=2
.ends unit_suffix

.subckt text_value D1 INN TAIL VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=none ps=8.62 w=4 l=2
.ends text_value

.subckt negative D1 INN TAIL VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=-8.62 w=4 l=2
.ends negative

.subckt given_twice D1 INN TAIL VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 ad=1.24 w=4 l=2
.ends given_twice

.subckt cut_short D1 INN TAIL VSS
X0 D1 INN sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2
.ends cut_short

.subckt stray_word D1 INN TAIL VSS
X0 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2 wide
.ends stray_word

.subckt half_multiplier D1 INN TAIL VSS
XM1_1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 m=0.5 ad=1.24 as=1.24 pd=8.62 ps=8.62
.ends half_multiplier

.subckt twice D1 VSS
.ends twice

.subckt twice D1 VSS
.ends twice

.subckt resistor_only R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20
.ends resistor_only
