* sg13dp_fa_1  CO = A B + CI (A + B), S = A ^ B ^ CI, 28-transistor mirror adder
.subckt sg13dp_fa_1 A B CI CO S VDD VSS
* carry, cob = !CO, CI device at cob in its stack
MN0 x1 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN1 cob A x1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN2 cob CI x2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN3 x2 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN4 x2 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MP0 x1p B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
MP1 cob A x1p VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
MP2 cob CI x2p VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
MP3 x2p A VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
MP4 x2p B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* sum, sb = !S, CI device at sb in the series stack
MN5 y1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN6 y2 B y1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN7 sb CI y2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN8 sb cob y3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN9 y3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN10 y3 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN11 y3 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP5 y1p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP6 y2p B y1p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP7 sb CI y2p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP8 sb cob y3p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP9 y3p A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP10 y3p B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP11 y3p CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* output inverters
MN12 CO cob VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MP12 CO cob VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MN13 S sb VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MP13 S sb VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends sg13dp_fa_1
