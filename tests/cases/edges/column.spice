* column.spice : eight resistors in place of an extracted column
.subckt uprise_col8_std_1 A VGND VPWR X
r1 A t1 100
r2 t1 t2 100
r3 t2 t3 100
r4 t3 t4 100
r5 t4 t5 100
r6 t5 t6 100
r7 t6 t7 100
r8 t7 X 100
.ends uprise_col8_std_1
