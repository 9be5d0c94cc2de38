* A model file cut short: the nfet_01v8_lvt subcircuit has a bin with no lmax.
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l = {l} w = {w}
.model nlowvt_model.1 nmos
+ level = 54 lmin = 8E-6 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt
