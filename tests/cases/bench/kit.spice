* a kit cell and the clock buffer, hand-made stand-ins
.subckt sky130_fd_sc_hd__dlygate4sd1_1 A VGND VNB VPB VPWR X
R0 A X 1000
.ends
.subckt uprise_clkbuf_1 A VGND VPWR X
R0 A X 100
.ends
