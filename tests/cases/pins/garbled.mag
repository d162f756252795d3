magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
flabel metal2 s 137 0 19x 28 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
<< end >>
