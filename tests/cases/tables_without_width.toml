# a device without its width
[grid]
vgs = { start = 0.0, stop = 0.2, step = 0.1 }
vds = [0.6]
vsb = [0.0]
corners = ["tt"]
temperatures = [27]
noise_frequencies = [1e4, 1e6]

[device.pfet_01v8_lvt]
lengths = [2.0]
