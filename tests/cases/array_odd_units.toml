# a pair of five units a device, which no half-turn pattern can centre
[leaf.unit_nlvt]
device = "nfet_01v8_lvt"
w = 4.0
l = 2.0

[array.ota_pair]
topology = "pair"
leaf = "unit_nlvt"
units = 5
rows = 2
