# the native device one step past its last model bin, which ends at L = 0.908 um
[grid]
vgs = { start = 0.0, stop = 0.2, step = 0.1 }
vds = [0.6]
vsb = [0.0]
corners = ["tt"]
temperatures = [27]
noise_frequencies = [1e4, 1e6]

[device.nfet_03v3_nvt]
w = 0.42
lengths = [0.9, 1.0]
