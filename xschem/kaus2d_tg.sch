v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_tg: unit transmission gate (hv MOS). Bigger switches are several separate units in parallel.} -300 -260 0 0 0.3 0.3 {}
T {Unit sized for S1p: 12 units give Ron <= 140 ohm, varying <= 62 ohm over 0.7-2.3 V at AVDD 3.0 V at the three corners.} -300 -230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -140 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -110 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -50 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} -300 10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {L min (0.45u) for the least Ron x C; w 2u: conducts the low half (0.7-1.5 V), body at VSS} 60 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {L min; w 10u = 5x NMOS: hv PMOS is weak at ss -40 C, this ratio flattens Ron over the high half (1.5-2.3 V), body at AVDD} 60 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=AVDD}
