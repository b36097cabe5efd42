* sg13dp_updn_1  UP = !SB EN, DN = !(SB EN), strobe gate with enb = !EN inside
.subckt sg13dp_updn_1 SB EN UP DN VDD VSS
* inverter, enb = !EN
MN0 enb EN VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
MP0 enb EN VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=2
* NOR2, UP = !(SB | enb), two pull-up chains with the enb device at UP
MN1 UP SB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
MN2 UP enb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
MP1 x1 SB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP2 UP enb x1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP3 x2 SB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP4 UP enb x2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
* NAND2, DN = !(SB EN), EN device at DN
MN3 DN EN y VSS sg13_lv_nmos w=0.61u l=0.13u ng=1
MN4 y SB VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1
MP5 DN SB VDD VDD sg13_lv_pmos w=0.63u l=0.13u ng=1
MP6 DN EN VDD VDD sg13_lv_pmos w=0.63u l=0.13u ng=1
.ends sg13dp_updn_1
