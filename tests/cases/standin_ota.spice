* behavioural stand-in of the OTA for the bench tests: gm = gm_per_a * I_ABC up to I_ABC = cap, with an offset,
* a dip of gm over a window of I_ABC, a band of common mode outside which gm drops, output resistance, a supply draw,
* and couplings from VDD and the common mode into the output current
.param gm_per_a=15 cap=1 vos=0 dip=1 dip_low=0 dip_high=0 cm_low=-1 cm_high=2 cm_drop=1 rout=1e9 idraw=0 gdd=0 gcm=0

.subckt ota VDD VSS INP INN OUT IABC
* I_ABC reads as v(IABC) / 100k
rabc IABC VSS 100k
bout VSS OUT i = gm_per_a * min(v(IABC) / 100k, cap)
+ * ((v(IABC) > dip_low * 100k && v(IABC) < dip_high * 100k) ? dip : 1)
+ * (((v(INP) + v(INN)) / 2 > cm_low && (v(INP) + v(INN)) / 2 < cm_high) ? 1 : cm_drop)
+ * (v(INP) - v(INN) - vos) + gdd * v(VDD) + gcm * (v(INP) + v(INN)) / 2
rout OUT VSS {rout}
idraw VDD VSS {idraw}
.ends ota
