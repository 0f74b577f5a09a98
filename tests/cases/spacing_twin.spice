* Two NMOS alike on one gate, spacing tests
.subckt spacing_twin GA VSS
*.PININFO GA:I VSS:B
MP P GA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MQ Q GA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends
