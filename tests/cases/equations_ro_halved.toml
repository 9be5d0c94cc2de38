# the worked example with the notes' Ro halved to 3 MOhm, which the check must miss

iabc_ua = 500
vt_mv = 26

[npn]
beta = 125
transit_time_ns = 0.5
cje_pf = 1
cmu_pf = 0.5
ccs_pf = 2

[pnp]
beta = 30
early_voltage_v = 50
transit_time_ns = 30
cmu_pf = 1

[expected]
gm_ms = 9.6
ri_kohm = 26
ci_pf = 3.2
ro_mohm = 3
co_pf = 5
pole_mhz = 5.3

[distortion]
vd_mv = [2.6, 9.1, 13, 26]
er_pct = [-0.08, -1.0, -2.1, -8.8]
thd_pct = [0.02, 0.25, 0.53, 2.2]
