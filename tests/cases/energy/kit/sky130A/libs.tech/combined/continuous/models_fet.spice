* Two devices of round numbers, in the form of the kit's continuous models

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}

.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5 permod = 1
+ epsrox = 3.9 toxe = 4E-9 dlc = 1E-8 dwc = 0 xl = 0 xw = 0
+ cgso = 2E-10 cgdo = 2E-10 cgbo = 0 cgsl = 0 cgdl = 0 cf = 0
+ cjs = {sw_nsd_pw_cj} mjs = 0.5 pbs = 1.8
+ cjsws = {1E-10*sw_func_nsd_pw_cj} mjsws = 0 pbsws = 0.8
+ cjswgs = {2E-10*sw_func_nsd_pw_cj} mjswgs = 1 pbswgs = 1.8
+ tempmod = 0 tnom = 25 tcj = 2E-3 tcjsw = 0 tcjswg = 0 tpb = 0 tpbsw = 0 tpbswg = 0

.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 1E-5 version = 4.5 permod = 1
+ epsrox = 3.9 toxe = 4E-9 dlc = 1E-8 dwc = 0 xl = 0 xw = 0
+ cgso = 2E-10 cgdo = 2E-10 cgbo = 0 cgsl = 0 cgdl = 0 cf = 0
+ cjs = {sw_nsd_pw_cj} mjs = 0.5 pbs = 1.8
+ cjsws = {1E-10*sw_func_nsd_pw_cj} mjsws = 0 pbsws = 0.8
+ cjswgs = {2E-10*sw_func_nsd_pw_cj} mjswgs = 1 pbswgs = 1.8
+ tempmod = 0 tnom = 25 tcj = 2E-3 tcjsw = 0 tcjswg = 0 tpb = 0 tpbsw = 0 tpbswg = 0
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}

.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 2E-6 version = 4.5 permod = 1
+ epsrox = 3.9 toxe = 4E-9 dlc = 0 dwc = 0 xl = 0 xw = 0
+ cgso = 1E-10 cgdo = 1E-10 cgbo = 0 cgsl = 0 cgdl = 0 cf = 0
+ cjs = {sw_psd_nw_cj} mjs = 0.5 pbs = 1.8
+ cjsws = {1E-10*sw_func_psd_nw_cj} mjsws = 0 pbsws = 0.8
+ cjswgs = {2E-10*sw_func_psd_nw_cj} mjswgs = 1 pbswgs = 1.8
+ tempmod = 0 tnom = 25 tcj = 0 tcjsw = 0 tcjswg = 0 tpb = 0 tpbsw = 0 tpbswg = 0
.ends sky130_fd_pr__pfet_01v8
