* latch stand-in without node N9, for a strike run whose measure must fail
.subckt dnu_dlhq_1 Q D CLK VDD VSS
R1 N1 VSS 1k
R2 N2 VSS 1k
R3 N3 VDD 1k
R4 N4 VDD 1k
R5 N5 VDD 1k
R6 N6 VDD 1k
R7 N7 VSS 1k
R8 N8 VDD 1k
RQ nq VSS 1k
RO Q VDD 1k
RC1 clkb_1 VDD 1k
RC7 clkb_7 VDD 1k
RC2 clkb_2 VDD 1k
RCQ clkb_q VDD 1k
.ends
