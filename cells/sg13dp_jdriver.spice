* sg13dp_jdriver  direct-bootstrap latched bus driver, UP sets Y, DN low clears Y
.subckt sg13dp_jdriver UP DN Y VDD VSS
* input buffers, upi = UP and dni = DN
MBU1N upn UP VSS VSS sg13_lv_nmos w=3.30u l=0.13u ng=4
MBU1P upn UP VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=4
MBU2N upi upn VSS VSS sg13_lv_nmos w=4.80u l=0.13u ng=16
MBU2P upi upn VDD VDD sg13_lv_pmos w=18.56u l=0.13u ng=16
MBD1N dnn DN VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=4
MBD1P dnn DN VDD VDD sg13_lv_pmos w=4.56u l=0.13u ng=4
MBD2N dni dnn VSS VSS sg13_lv_nmos w=10.08u l=0.13u ng=12
MBD2P dni dnn VDD VDD sg13_lv_pmos w=4.32u l=0.13u ng=12
* X1 and X2, n1 = !UP drives M0 and M4, n2 = !DN drives M1 and M11
MNX1 n1 upi VSS VSS sg13_lv_nmos w=18.50u l=0.13u ng=20
MPX1 n1 upi VDD VDD sg13_lv_pmos w=10.60u l=0.13u ng=20
MNX2 n2 dni VSS VSS sg13_lv_nmos w=7.93u l=0.13u ng=26
MPX2 n2 dni VDD VDD sg13_lv_pmos w=31.72u l=0.13u ng=26
* output stage, M0 body on n9
M0 Y n1 VDD n9 sg13_lv_pmos w=102.96u l=0.13u ng=48
M1 Y n2 VSS VSS sg13_lv_nmos w=60.00u l=0.13u ng=20
* X3 reports Y as n3, X4 keeps Y
MNX3 n3 Y VSS n5 sg13_lv_nmos w=0.50u l=0.13u ng=1
MPX3 n3 Y VDD n9 sg13_lv_pmos w=0.80u l=0.13u ng=1
MNX4 Y n3 VSS n5 sg13_lv_nmos w=0.50u l=0.13u ng=1
MPX4 Y n3 VDD n9 sg13_lv_pmos w=0.80u l=0.13u ng=1
* n5 lifted by M3 and M2 in a pull-up, held at VSS by M4 with M5 or M6
M3 VDD upi a n5 sg13_lv_nmos w=1.55u l=0.13u ng=1
M2 a n3 n5 n5 sg13_lv_nmos w=1.55u l=0.13u ng=1
M4 n5 n1 b n5 sg13_lv_nmos w=8.01u l=0.13u ng=6
M5 b dni VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
M6 b n3 VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=8
* n9 lowered by M10 and M9 in a pull-down, held at VDD by M11 with M12 or M13
M10 VSS dni c n9 sg13_lv_pmos w=1.00u l=0.13u ng=1
M9 c n3 n9 n9 sg13_lv_pmos w=1.00u l=0.13u ng=1
M11 n9 n2 d n9 sg13_lv_pmos w=2.00u l=0.13u ng=2
M12 d upi VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=3
M13 d n3 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
* pass devices join n9 or n5 to Y
M8 n9 upi Y n5 sg13_lv_nmos w=16.50u l=0.13u ng=11
M7 n5 dni Y n9 sg13_lv_pmos w=4.00u l=0.13u ng=4
* bootstrap capacitor, gate on cbg, fed from n9 through Rb, an rppd over the
* n9 NWell
MCB n5 cbg n5 n5 sg13_lv_nmos w=4.00u l=0.50u ng=4
XRB n9 cbg n9 rppd w=0.50u l=3.66u
.ends sg13dp_jdriver
