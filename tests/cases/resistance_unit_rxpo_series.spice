* unit_rxpo_series: two segments of res_xhigh_po in series

.subckt unit_rxpo_series R1 R2 B
XR1 R1 MID B sky130_fd_pr__res_xhigh_po_0p35 L=4
XR2 MID R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends unit_rxpo_series
