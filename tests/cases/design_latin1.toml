# a design file in Latin-1
[leaf.unit]
device = "nfet_01v8_lvt"
note = "µm"
