* Clock-gated C-element, two inputs, drive 1
.subckt dnu_cgcelem2_1 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
* clock inverter
MPK clkb CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MNK clkb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* gated stacks, clock devices at the rails
MPC pc CLK VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MPA pa A pc VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MPB Y B pa VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MNB Y B na VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MNA na A nc VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MNC nc clkb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends
