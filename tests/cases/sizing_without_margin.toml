# deliberately broken copy of the sizing targets of designs/ota.toml: no margins

[sizing]
spec = "signoff/ota.limits.toml"
iabc_ua = 1.0
iabc_low_ua = 0.1
iabc_high_ua = 10.0
vcm = 0.6
vout = 0.6
amplitude_mv = 20.0
# under the 3 mV row, because a sigma from 40 samples carries about 11 % sampling error
offset_sigma_mv = 2.5
# gm under the planted 1:2 output mirror, over gm
fault_gain = 1.5
pmos_area_min_um2 = 40.0
# gate area of all ten devices: a third of the area stretch row (2500 um2), because the pair array measured
# 3.2 times its gate area with dummies, ring and routing (ota_pair of 20 units at L = 2 um, make cells)
gate_area_max_um2 = 750.0
max_candidates = 200000

# unit counts a device and lengths in um; tail_units lists MT1 and MT2 counts, whose ratio is t
[sizing.space]
pair_units = [4, 6, 8, 10, 12, 14, 16, 20, 24]
pair_lengths = [0.5, 1.0, 2.0, 4.0]
tail_units = [[4, 4], [6, 7], [5, 6], [10, 12], [4, 5], [8, 10], [3, 4], [6, 8]]
tail_lengths = [1.0, 2.0, 4.0]
pmos_units = [2, 4, 6, 8]
pmos_lengths = [1.0, 2.0, 4.0, 8.0]
nmos_units = [2, 4, 6, 8]
nmos_lengths = [1.0, 2.0, 4.0, 8.0]
