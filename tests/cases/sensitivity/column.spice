* Flat extracted column in the form that Magic writes, cut down to slice 4 and its neighbours' stages beside it
.subckt uprise_col8_std_1 A VGND VPWR X
X0 VPWR__label1xt54 VGND__label0xt96 VPWR__label1xt54 VPWR__label1xt53 sky130_fd_pr__pfet_01v8 ad=0.20707 pd=1.585 as=0 ps=0 w=1.255 l=1.2
X3 t3__label5xt0 xx3_n3 VPWR__label1xt7 VPWR__label1xt6 sky130_fd_pr__pfet_01v8 ad=0.3782 pd=3.06 as=0.3782 ps=3.06 w=1.22 l=0.15
X4 t3__label5xt1 xx3_n3__a_644_2788t2 VGND__label0xt9 VGND__label0xt8 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X7 t4__label6xt1 xx4_n3 VPWR__label1xt19 VPWR__label1xt18 sky130_fd_pr__pfet_01v8 ad=0.3782 pd=3.06 as=0.3782 ps=3.06 w=1.22 l=0.15
X17 xx4_n1__a_228_3468t1 t3__label5xt3 VPWR__label1xt79 VPWR__label1xt78 sky130_fd_pr__pfet_01v8 ad=0.3782 pd=3.06 as=0.3782 ps=3.06 w=1.22 l=0.15
X21 t4__label6xt0 xx4_n3__a_644_3468t2 VGND__label0xt17 VGND__label0xt16 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X25 xx4_n1__a_228_3468t0 t3__label5xt2 VGND__label0xt77 VGND__label0xt76 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X34 xx4_n3__a_644_3468t1 xx4_n2 VPWR__label1xt21 VPWR__label1xt20 sky130_fd_pr__pfet_01v8 ad=0.3782 pd=3.06 as=0.3782 ps=3.06 w=1.22 l=0.15
X39 xx4_n3__a_644_3468t0 xx4_n2__a_436_3468t2 VGND__label0xt19 VGND__label0xt18 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X55 xx4_n2__a_436_3468t1 xx4_n1 VPWR__label1xt23 VPWR__label1xt22 sky130_fd_pr__pfet_01v8 ad=0.3782 pd=3.06 as=0.3782 ps=3.06 w=1.22 l=0.15
X66 xx4_n2__a_436_3468t0 xx4_n1__a_228_3468t2 VGND__label0xt21 VGND__label0xt20 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X70 xx5_n1__a_228_4148t1 t4__label6xt3 VPWR__label1xt81 VPWR__label1xt80 sky130_fd_pr__pfet_01v8 ad=0.3782 pd=3.06 as=0.3782 ps=3.06 w=1.22 l=0.15
X71 xx5_n1__a_228_4148t0 t4__label6xt2
+ VGND__label0xt79 VGND__label0xt78 sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
R0 t4__label6xt0 t4 12.5
C0 t4 VGND 0.5f
.ends
