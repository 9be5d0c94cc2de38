[resistor.unit_rnd]
model = "res_generic_nd"
w = "wide"
l = 20.0
