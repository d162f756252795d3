* Two inverters, A to n1 to X, in the form of an extracted RC netlist
.subckt pair A VGND VPWR X
X1 n1__d1 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.5 l=0.15
X2 n1__d2 A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.15
X3 X n1__g VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.5 l=0.15
X4 X n1__g VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.15
R1 n1 n1__d1 10
R2 n1 n1__d2 10
R3 n1 n1__g 10
C1 n1 VGND 1e-15
C2 n1__g X 0.5e-15
C3 n1__d1 VPWR 0.25f
C4 A X 0.1e-15
.ends pair
