* Latch with a gate width the write bench can't read
.subckt dnu_dlhq_1 Q D CLK VDD VSS
MNG1 N1 CLK dn VSS sg13_lv_nmos w=wide l=0.13u ng=1
MPG1 N1 clkb_1 dn VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends
