* latch stand-in with its 10 writer devices and a line ngspice can't read
.subckt dnu_dlhq_1 Q D CLK VDD VSS
MPI dn D VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=4
MNI dn D VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=4
MNG1 N1 CLK dn VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MPG1 N1 clkb_1 dn VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MNG7 N7 CLK dn VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MPG7 N7 clkb_7 dn VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MNG2 N2 CLK dn VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MPG2 N2 clkb_2 dn VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MNGQ nq CLK dn VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MPGQ nq clkb_q dn VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
Z9 N9 this is no device
.ends
