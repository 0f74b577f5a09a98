* Latch writer and restoring devices with known fingers
.subckt dnu_dlhq_1 Q D CLK VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MPI dn D VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=4
MNI dn D VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=4
MNG1 N1 CLK dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPG1 N1 clkb_1 dn VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MNG7 N7 CLK dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPG7 N7 clkb_7 dn VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MNG2 N2 CLK dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPG2 N2 clkb_2 dn VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MNGQ nq CLK dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPGQ nq clkb_q dn VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MP7A ce7p N6 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MP7B N1 N8 ce7p VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MN7B N1 N8 ce7n VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MN7A ce7n N6 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MP8A ce8p N4 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MP8B N2 N9 ce8p VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MN8B N2 N9 ce8n VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MN8A ce8n N4 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
.ends
