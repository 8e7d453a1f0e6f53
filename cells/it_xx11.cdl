.SUBCKT it_xx11 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
MN1 BN B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP1 BN B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN2 X BN A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP2 X B A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN3 X A BN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP3 X A B VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN4 XN A B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP4 XN BN A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN5 XN B A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP5 MID A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP6 XN B MID VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
.ENDS
