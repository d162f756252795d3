* Global functions of round numbers
.option scale=1.0u

.param
* the junction ratios of the kit's own models_global.spice
+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1E-03}
+ sw_func_psd_nw_cj = {sw_psd_nw_cj/5e-4}   ; the pfet's sidewalls follow its area
