* case_rppd  one rppd resistor over the substrate
.subckt case_rppd A B VSS
XR1 A B VSS rppd w=0.5u l=3.66u
.ends case_rppd
