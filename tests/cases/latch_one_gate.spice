* Latch with one transmission gate of four
.subckt dnu_dlhq_1 Q D CLK VDD VSS
MPI dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNI dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
MNG1 N1 CLK dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPG1 N1 clkb_1 dn VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends
