* the stand-in of the bias reference without the bench load, so that the bench's deck cannot be read
.param ion=0 delay=0 slope=0 per_volt=0 per_volt_second=0

.subckt bias_ref VDD VSS IOUT
bout VDD IOUT i = ion
.ends bias_ref
