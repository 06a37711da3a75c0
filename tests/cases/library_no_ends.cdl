* pe_sfdly_1 whose .ends is lost
.subckt pe_sfdly_1 A Y VDD VSS
MMP0 net1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMN0 net1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMP1 net2 net1 VDD VDD sg13_lv_pmos w=0.3u l=0.46u ng=1 m=1
MMN1 net2 net1 VSS VSS sg13_lv_nmos w=0.3u l=0.46u ng=1 m=1
MMP2 net3 net2 VDD VDD sg13_lv_pmos w=0.3u l=0.46u ng=1 m=1
MMN2 net3 net2 VSS VSS sg13_lv_nmos w=0.3u l=0.46u ng=1 m=1
MMP3 Y net3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMN3 Y net3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
