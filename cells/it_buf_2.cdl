.SUBCKT it_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 AN A VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
MN2 X AN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP2 X AN VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=2
.ENDS
