[resistor.unit_rxpo]
model = "res_xhigh_po
w = 0.35
l = 4.0
