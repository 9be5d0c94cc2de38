# The provisional reference with its core at L = 0.1 um, under every bin of nfet_01v8_lvt, so that each run fails.

[design]
k = 8

[device.MN1]
model = "nfet_01v8_lvt"
units = 6
w = 24.0
l = 0.1

[device.MN2]
model = "nfet_01v8_lvt"
units = 48
w = 192.0
l = 0.1

[device.MP1]
model = "pfet_01v8_lvt"
units = 2
w = 8.0
l = 8.0

[device.MP2]
model = "pfet_01v8_lvt"
units = 2
w = 8.0
l = 8.0

[device.MP3]
model = "pfet_01v8_lvt"
units = 2
w = 8.0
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
l = 0.1

[resistor.R]
model = "res_generic_nd"
segments = 10
w = 0.42
l = 20.0
