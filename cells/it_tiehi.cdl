.SUBCKT it_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN1 HIN HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP1 HI HIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS
