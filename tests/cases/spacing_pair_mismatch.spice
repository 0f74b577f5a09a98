* NMOS pairs at set drain spacings, with MQ gated by GA to break the match
.subckt spacing_pair P Q R S GA GB GC GD GE VSS
*.PININFO P:O Q:O R:O S:O GA:I GB:I GC:I GD:I GE:I VSS:B
MP1 P GA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP2 P GB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MQ Q GA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MR R GD VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MS S GE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends
