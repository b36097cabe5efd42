* sg13dp_gp_1  CO = G1 G2 + P CI, AOI22 into an inverter
.subckt sg13dp_gp_1 G1 G2 P CI CO VDD VSS
* AOI22, con = !(G1 G2 + P CI), CI device at con in each network
MN0 a G1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MN1 con G2 a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MN2 con CI b VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN3 b P VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 m G1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP1 m G2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP2 con CI m VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
MP3 con P m VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* output inverter
MN4 CO con VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP4 CO con VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends sg13dp_gp_1
