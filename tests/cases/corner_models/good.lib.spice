* Test library in the layout of the kit's combined library

.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
+ process_mc_factor=1

.include continuous/parameters_fet_tt.spice

* Include the model files
.include continuous/models_global.spice
.include "continuous/models_fet.spice"
.include continuous/models_bjt.spice
.include continuous/models_diodes.spice
.include continuous/models_resistors.spice
.include continuous/models_capacitors.spice

.include corners/tt.spice
.include corners/tt/specialized_cells.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib ss
.include continuous/parameters_fet_ss.spice
.endl ss
