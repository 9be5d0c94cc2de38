* a kit library whose ss section includes no resistor corner file
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/models_fet.spice
.endl ss
