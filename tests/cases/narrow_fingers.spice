* Fingers at and below the width that a contact needs
.subckt narrow Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN150 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1
MP150 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.60u ng=1
MN295 Y A VSS VSS sg13_lv_nmos w=0.295u l=0.60u ng=1
MP295 Y A VDD VDD sg13_lv_pmos w=0.295u l=0.60u ng=1
MN300 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.60u ng=1
MP300 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.60u ng=1
.ends
