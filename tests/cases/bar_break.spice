* Strip with a diffusion break, an inner ring bar and an NMOS-only gate column
.subckt bar_break Y1 Y2 Y3 A VDD VSS
*.PININFO A:I Y1:O Y2:O Y3:O VDD:B VSS:B
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP1 Y1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN2 Y2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP2 Y2 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN3 Y3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends
