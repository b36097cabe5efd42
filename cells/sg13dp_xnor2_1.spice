* sg13dp_xnor2_1  X = !(A ^ B), NAND2 into OAI21
.subckt sg13dp_xnor2_1 A B X VDD VSS
* NAND2, n1 = !(A B)
MN3 n1 B m VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN4 m A VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MP3 n1 A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
MP4 n1 B VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
* OAI21, X = !((A | B) n1), n1 device at the VSS side of the pull-down
MN2 p n1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN0 X B p VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MN1 X A p VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
MP0 k B VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
MP1 X A k VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1
.ends sg13dp_xnor2_1
