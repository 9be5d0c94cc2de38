# an array that names a leaf the file does not hold
[array.ota_pair]
topology = "pair"
leaf = "unit_nlvt"
units = 10
rows = 2
