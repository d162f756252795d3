* Hand-written case: an instance of a cell that no schematic defines
.SUBCKT uprise_case A VGND VPWR X
xmn1
+ X A VGND VGND
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1'
xx1
+ A VGND VPWR X
+ uprise_nokit
.ENDS
