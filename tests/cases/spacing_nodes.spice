* One inverter a latch node, spacing command test
.subckt spacing_nodes N1 nq N4 N2 N7 N3 N5 N6 N8 N9 dn G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 VDD VSS
*.PININFO N1:O nq:O N4:O N2:O N7:O N3:O N5:O N6:O N8:O N9:O dn:O G0:I G1:I G2:I G3:I G4:I G5:I G6:I G7:I G8:I G9:I G10:I VDD:B VSS:B
MP0 N1 G0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN0 N1 G0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP1 nq G1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN1 nq G1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP2 N4 G2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN2 N4 G2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP3 N2 G3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN3 N2 G3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP4 N7 G4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN4 N7 G4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP5 N3 G5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN5 N3 G5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP6 N5 G6 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN6 N5 G6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP7 N6 G7 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN7 N6 G7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP8 N8 G8 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN8 N8 G8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP9 N9 G9 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN9 N9 G9 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP10 dn G10 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN10 dn G10 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends
