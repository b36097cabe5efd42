* case_nmos_iso  one isolated NMOS beside a substrate NMOS
.subckt case_nmos_iso D1 G1 S1 WELL RING D2 G2 VSS
M1 D1 G1 S1 WELL sg13_lv_nmos w=1.00u l=0.13u ng=1
M2 D2 G2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends case_nmos_iso
