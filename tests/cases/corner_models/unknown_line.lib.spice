.lib tt
.param MC_MM_SWITCH=0
.option scale=1.0u
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt
