[leaf.unit_nlvt
device = "nfet_01v8_lvt"
