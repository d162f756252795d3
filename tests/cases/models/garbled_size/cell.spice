* Hand-written case: a transistor width that is not a number
.SUBCKT uprise_case A VGND VPWR X
xmn1
+ X A VGND VGND
+ sky130_fd_pr__nfet_01v8
+ w='0.4x2' l='0.15' nf='1'
.ENDS
