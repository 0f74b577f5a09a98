* DNU-recoverable latch, transparent while CLK = 1, drive 1
.subckt dnu_dlhq_1 Q D CLK VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* input inverter, dn = !D drives the four gates
MPI dn D VDD VDD sg13_lv_pmos w=3.375u l=0.13u ng=5
MNI dn D VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=6
* clock inverters, one for each gate
* A struck inverted clock opens only its own gate, because two gates opened
* by one strike let D write a node while the strike holds off its C-element.
* clkb_1 for the gate into N1
MPC1 clkb_1 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC1 clkb_1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* clkb_7 for the gate into N7 and MN3C of CE3
MPC7 clkb_7 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC7 clkb_7 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* clkb_2 for the gate into N2
MPC2 clkb_2 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNC2 clkb_2 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* clkb_q for the gate into nq and MN4C of CE4
MPCQ clkb_q CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNCQ clkb_q CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* half A gates into N1 and N7
MNG1 N1 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG1 N1 clkb_1 dn VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNG7 N7 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG7 N7 clkb_7 dn VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* half B gates into N2 and nq
MNG2 N2 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG2 N2 clkb_2 dn VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNGQ nq CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPGQ nq clkb_q dn VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* INV1, N3 = !N1
MPV1 N3 N1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNV1 N3 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* INV2, N5 = !N2
MPV2 N5 N2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNV2 N5 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* CE1, N4 from N1 and nq
MP1A ce1p N1 VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MP1B N4 nq ce1p VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MN1B N4 nq ce1n VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
MN1A ce1n N1 VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
* CE2, N6 from N2 and N7
MP2A ce2p N2 VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MP2B N6 N7 ce2p VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MN2B N6 N7 ce2n VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
MN2A ce2n N2 VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
* CE3, clock-gated, N7 from N3 and N4
MP3C ce3pc CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP3A ce3p N3 ce3pc VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP3B N7 N4 ce3p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN3B N7 N4 ce3n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN3A ce3n N3 ce3nc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN3C ce3nc clkb_7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* CE4, clock-gated, nq from N5 and N6
MP4C ce4pc CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP4A ce4p N5 ce4pc VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP4B nq N6 ce4p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN4B nq N6 ce4n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN4A ce4n N5 ce4nc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN4C ce4nc clkb_q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* CE5, N8 from N7 and nq
MP5A ce5p N7 VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MP5B N8 nq ce5p VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MN5B N8 nq ce5n VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
MN5A ce5n N7 VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
* CE6, N9 from N7 and nq
MP6A ce6p N7 VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MP6B N9 nq ce6p VDD sg13_lv_pmos w=0.34u l=0.13u ng=1
MN6B N9 nq ce6n VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
MN6A ce6n N7 VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
* CE7, N1 from N6 and N8
MP7A ce7p N6 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=3
MP7B N1 N8 ce7p VDD sg13_lv_pmos w=1.80u l=0.13u ng=3
MN7B N1 N8 ce7n VSS sg13_lv_nmos w=1.26u l=0.13u ng=3
MN7A ce7n N6 VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=3
* CE8, N2 from N4 and N9
MP8A ce8p N4 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=3
MP8B N2 N9 ce8p VDD sg13_lv_pmos w=1.80u l=0.13u ng=3
MN8B N2 N9 ce8n VSS sg13_lv_nmos w=1.26u l=0.13u ng=3
MN8A ce8n N4 VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=3
* output inverter, Q = !nq
MPO Q nq VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MNO Q nq VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
.ends
