[leaf.size_nlvt_min]
device = "nfet_01v8_lvt"
w = 0.42

[leaf.size_plvt_min]
device = "pfet_01v8_lvt"
w = 0.42
l = 0.35
