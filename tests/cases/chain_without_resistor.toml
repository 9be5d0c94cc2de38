# copy of the committed sized reference without its resistor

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

[device.MS]
model = "nfet_03v3_nvt"
units = 1
w = 0.42
l = 0.9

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

[array.bias_ref_resistor]
topology = "resistor"
resistor = "R"
