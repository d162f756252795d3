* uprise_col8_std_1, a hand-made stand-in for an extracted column
.subckt uprise_col8_std_1 A VGND VPWR
+ X
Rw0 A t0 10
Rw1 t0 t1 10
Rw2 t1 t2 10
Rw3 t2 t3 10
Rw4 t3 t4b 10
Rw5 t4b t5 10
Rw6 t5 t6 10
Rw7 t6 t7 10
Rw8 t7 t8 10
Rw9 t8 X 10
Cw0 t4b VGND 1e-15
.ends uprise_col8_std_1
