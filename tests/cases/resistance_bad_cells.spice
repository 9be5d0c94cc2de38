* resistor cells that the resistance check must refuse, one fault each

.subckt size_suffix R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20u
.ends size_suffix

.subckt extra_parameter R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20 m=2
.ends extra_parameter

.subckt without_width R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd L=20
.ends without_width

.subckt fixed_width_given R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=4
.ends fixed_width_given

.subckt other_flavour R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_high_po_0p35 L=4
.ends other_flavour

.subckt unknown_width R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p36 L=4
.ends unknown_width

.subckt wrong_ports R1 R2
XR1 R1 R2 0 sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends wrong_ports

.subckt body_elsewhere R1 R2 B
XR1 R1 R2 R2 sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends body_elsewhere

.subckt parallel R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
XR2 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends parallel

.subckt open_chain R1 R2 B
XR1 R1 MID B sky130_fd_pr__res_xhigh_po_0p35 L=4
XR2 OTHER R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends open_chain

.subckt past_r2 R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
XR2 R2 MID B sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends past_r2

.subckt plain_resistor R1 R2 B
R1 R1 R2 29k
.ends plain_resistor

.subckt empty R1 R2 B
.ends empty

.subckt negative_length R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=-20
.ends negative_length

.subckt twice R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20
.ends twice

.subckt twice R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=40
.ends twice
