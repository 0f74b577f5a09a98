* latch stand-in with a line ngspice can't read
.subckt dnu_dlhq_1 Q D CLK VDD VSS
R1 N1 VSS 1k
Z9 N9 this is no device
.ends
