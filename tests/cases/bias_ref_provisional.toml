# the bias reference's provisional hand size, in unit fingers of 4 um and um
k = 8
core_units = 6
core_l = 1.0
mirror_units = 2
mirror_l = 8.0
output_units = 2
resistor = "res_generic_nd"
segments = 10
segment_w = 0.42
segment_l = 20.0
