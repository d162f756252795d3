* Corner parameters of round numbers, typical
.param sw_nsd_pw_cj = {0.001+corner_factor*0.0} + MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_psd_nw_cj = {0.0005+corner_factor*0.0} + MC_PR_SWITCH*AGAUSS(0,0.025,1)
