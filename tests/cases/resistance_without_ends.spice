* unit_rxpo without its .ends

.subckt unit_rxpo R1 R2 B
XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4
