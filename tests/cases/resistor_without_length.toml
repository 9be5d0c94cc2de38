[resistor.unit_rxpo]
model = "res_xhigh_po"
w = 0.35
l = 4.0

[resistor.unit_rnd]
model = "res_generic_nd"
w = 0.42
