* Model library of round numbers for the energy calculation's tests

.lib tt
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt

.lib ss
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl ss
