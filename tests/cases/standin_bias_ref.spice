* behavioural stand-in of the bias reference and its load for the bench tests: an output current that turns on
* at a set time, rises with time, follows VDD, and follows how long and how far VDD stayed under 1.2 V
.param ion=0 delay=0 slope=0 per_volt=0 per_volt_second=0

.subckt bias_ref VDD VSS IOUT
* v(SHORT) integrates 1.2 V - v(VDD) at 1 V per V ms, so a ramp of T leaves 0.6 T in ms
bshort VSS SHORT i = 1n * (1.2 - v(VDD))
cshort SHORT VSS 1p
rshort SHORT VSS 1e15
bout VDD IOUT i = ion * (time >= delay ? 1 : 0) + slope * time + per_volt * v(VDD) + per_volt_second * v(SHORT) * 1e-3
.ends bias_ref

.subckt bias_ref_load IABC VSS
rload IABC VSS 100k
.ends bias_ref_load
