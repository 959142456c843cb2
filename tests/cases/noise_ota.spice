* A folded-cascode OTA cut down to one device a group, with drain and source swapped on two
* devices as an extraction may write them, a dummy and a capacitor
.subckt kaus2d_ota INP INN OUTP OUTN CMC VBN VBP VBPC VBNC AVDD VSS
X1 tail INP fn tail sg13_hv_pmos w=5u l=0.5u
X2 fp INN tail tail sg13_hv_pmos w=5u l=0.5u
X3 tail VBP AVDD AVDD sg13_hv_pmos w=4u l=2u
X4 fn VBN VSS VSS sg13_hv_nmos w=4u l=4u
X5 VSS CMC fp VSS sg13_hv_nmos w=4u l=4u
X6 OUTN VBNC fn VSS sg13_hv_nmos w=2u l=1u
X7 OUTN VBPC ln AVDD sg13_hv_pmos w=2u l=1u
X8 ln VBP AVDD AVDD
+ sg13_hv_pmos w=2u l=2u
X9 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u
C1 OUTP VSS 1f
.ends kaus2d_ota
