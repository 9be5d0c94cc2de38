# a VGS step that does not divide the sweep
[grid]
vgs = { start = 0.0, stop = 0.1, step = 0.03 }
vds = [0.6]
vsb = [0.0]
corners = ["tt"]
temperatures = [27]
noise_frequencies = [1e4, 1e6]

[device.nfet_03v3_nvt]
w = 0.42
lengths = [0.9]
