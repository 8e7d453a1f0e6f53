.SUBCKT it_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
MP1 Y A VDD VDD sg13_lv_pmos w=5.2u l=0.13u ng=4
.ENDS
