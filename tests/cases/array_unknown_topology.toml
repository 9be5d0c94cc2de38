# an array whose topology the project does not have
[leaf.unit_nlvt]
device = "nfet_01v8_lvt"
w = 4.0
l = 2.0

[array.ota_pair]
topology = "cascode"
leaf = "unit_nlvt"
units = 10
rows = 2
