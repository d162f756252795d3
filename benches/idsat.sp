* idsat.sp : VDD/Idsat of the library's devices at W = 1 um, L = 0.15 um, tt 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

vdn  dn 0 1.8
vgn  gn 0 1.8
vdl  dl 0 1.8
vdp  dp 0 0
vgp  gp 0 0
vsp  sp 0 1.8
vdh  dh 0 0
xn   dn gn 0  0  sky130_fd_pr__nfet_01v8 w=1 l=0.15
xl   dl gn 0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xp   dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15
xh   dh gp sp sp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
op
let rn = -1.8 / i(vdn)
let rl = -1.8 / i(vdl)
let rp = 1.8 / i(vdp)
let rh = 1.8 / i(vdh)
print rn rl rp rh

* second reading from a drain sweep, at V_DS = 1.8 V
dc vdn 0 1.8 0.01
let rn_dc = -1.8 / i(vdn)[length(i(vdn)) - 1]
print rn_dc
dc vdl 0 1.8 0.01
let rl_dc = -1.8 / i(vdl)[length(i(vdl)) - 1]
print rl_dc
dc vdp 1.8 0 -0.01
let rp_dc = 1.8 / i(vdp)[length(i(vdp)) - 1]
print rp_dc
dc vdh 1.8 0 -0.01
let rh_dc = 1.8 / i(vdh)[length(i(vdh)) - 1]
print rh_dc
.endc
.end
