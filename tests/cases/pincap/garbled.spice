* A small extracted cell: two capacitors on pieces of A, one between other nets
.subckt uprise_clkbuf_1 A VGND VPWR X
X0 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.09 l=0.15
X2 X n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 X n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.09 l=0.15
Cw0 A__label0xn0 VGND 2e-16
Cw1 n1 A 1e-16f
Cw2 n1 X 5e-16
Rw0 A A__label0xn0 10
.ends
