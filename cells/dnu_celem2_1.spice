* C-element, two inputs, drive 1
.subckt dnu_celem2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* input stacks
MPA mp A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MPB X B mp VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
MNB X B mn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MNA mn A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* keeper loop
* The loop closes through its own inverter, so that a heavy load on Y can't
* hold the keeper on the old state. Long keeper channels let the stacks win.
* The keeper NMOS is a 0.15 um neck between contact pads. At 0.30 um its pull
* and the gate load on XB held X low against the PMOS stack after a 300 ps
* overlap at the slow corner.
MPI XB X VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MNI XB X VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MPK X XB VDD VDD sg13_lv_pmos w=0.30u l=0.59u ng=1
MNK X XB VSS VSS sg13_lv_nmos w=0.15u l=0.76u ng=1
* output inverter
MPO Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNO Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
.ends
