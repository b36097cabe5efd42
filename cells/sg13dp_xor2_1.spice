* sg13dp_xor2_1  X = A ^ B, NOR2 into AOI21
.subckt sg13dp_xor2_1 A B X VDD VSS
* NOR2, n1 = !(A | B)
MN3 n1 A VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN4 n1 B VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MP3 m A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
MP4 n1 B m VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
* AOI21, X = !(A B | n1), n1 device at the VDD side of the pull-up
MN0 k B VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN1 X A k VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MP2 p n1 VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
MP0 X B p VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
MP1 X A p VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
.ends sg13dp_xor2_1
