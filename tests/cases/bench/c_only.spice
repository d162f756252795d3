* uprise_col8_std_1, a hand-made stand-in for an extracted column
.subckt uprise_col8_std_1 A VGND VPWR
+ X
Cw0 t4 VGND 1e-15
.ends uprise_col8_std_1
