# the sized reference without its start-up device MS

[design]
k = 24
unit_w = 4.0
model_hash = "18be82d04a5a3004"
candidates = 432
with_operating_point = 150
corner_ratio = 1.225

[device.MN1]
model = "nfet_01v8_lvt"
units = 2
w = 8.0
l = 2.0

[device.MN2]
model = "nfet_01v8_lvt"
units = 48
w = 192.0
l = 2.0

[device.MP1]
model = "pfet_01v8_lvt"
units = 1
w = 4.0
l = 8.0

[device.MP2]
model = "pfet_01v8_lvt"
units = 1
w = 4.0
l = 8.0

[device.MP3]
model = "pfet_01v8_lvt"
units = 1
w = 4.0
l = 8.0

[device.MSP]
model = "pfet_01v8_lvt"
units = 1
w = 0.42
l = 20.0

[device.MSN]
model = "nfet_01v8_lvt"
units = 1
w = 4.0
l = 2.0

[resistor.R]
model = "res_generic_nd"
segments = 19
w = 0.42
l = 20.0

# the arrays that the reference draws
[array.bias_ref_core]
topology = "bias_ref_core"
devices = ["MN1", "MN2", "MSN"]

[array.bias_ref_mirror]
topology = "bias_ref_mirror"
devices = ["MP1", "MP2", "MP3"]

[array.bias_ref_startup]
topology = "bias_ref_startup"
devices = ["MS"]

[array.bias_ref_pullup]
topology = "bias_ref_pullup"
devices = ["MSP"]

[array.bias_ref_resistor]
topology = "resistor"
resistor = "R"
