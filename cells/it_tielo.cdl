.SUBCKT it_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN1 LO LON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP1 LON LO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS
