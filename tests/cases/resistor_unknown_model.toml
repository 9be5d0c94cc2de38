[resistor.unit_rpo]
model = "res_nokit_po"
w = 0.35
l = 4.0
