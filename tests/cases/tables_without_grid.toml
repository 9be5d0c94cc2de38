# a table design with devices but no grid
[device.nfet_01v8_lvt]
w = 4.0
lengths = [2.0]
