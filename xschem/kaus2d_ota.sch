v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_ota: fully differential folded cascode, PMOS input} 0 -400 0 0 0.3 0.3 {}
T {Each group is a vector instance: separate unit devices, so separate mismatch draws, and one note a group.} 0 -360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=CMC}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=VBPC}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=VBNC}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=AVDD}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT[7:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {tail, 8 MPU units on VBP: 44 uA at tt; two thirds of the OTA current go to the pair, whose gm sets the noise factor} 90 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1[1:0] l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=M2[1:0] l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 390 0 1 {name=l10 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} -20 360 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {input pair, two 40u/0.5u halves a side (40 um2), drawn as a common centroid} 90 190 0 0 0.2 0.2 {}
T {W/L 160 at 22 uA a side: weak to moderate inversion (gm/Id about 15 at tt, 11 at ff_hot); bulk on TAIL for headroom at ss_cold} 90 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSP[3:0] l=7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MSPC[1:0] l=7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l17 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 620 150 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 120 0 0 {name=l19 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 620 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=MSN[3:0] l=7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 1 {name=l21 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 620 270 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 240 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=MSNC[1:0] l=7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l25 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 620 390 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 360 0 0 {name=l27 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 620 360 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {folding sinks, 6 MNU units a side: 4 for the pair and 2 for the branch, 4 on VBN and 2 on CMC (the CMFB's share)} 690 -10 0 0 0.2 0.2 {}
T {2u/7u units: W/L 0.29 gives gm/Id about 3 (Vdsat 0.49 V at tt, 0.67 V at ff_hot), so the sinks add little noise and offset} 690 20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MCP[5:0] l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 620 550 0 1 {name=l30 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 580 520 0 0 {name=l31 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 620 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MCN[5:0] l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 620 670 0 1 {name=l34 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 580 640 0 0 {name=l35 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 620 640 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NMOS cascodes, 6 MNC units a side sharing the branch (I_U/3 each): low Vdsat for the low output edge at ff_hot} 690 510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPP[1:0] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l38 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=MPN[1:0] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l41 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l42 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l43 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l44 sig_type=std_logic lab=AVDD}
T {PMOS cascodes, 2 MPC units a side on VBPC} 1290 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 280 0 0 {name=MLP[1:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l45 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l46 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MLN[1:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l49 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l50 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l52 sig_type=std_logic lab=AVDD}
T {PMOS loads, 2 MPU units a side: half of I_tail/2, so the sinks carry 6 units and not 8; one output slews at 2 I_U} 1290 270 0 0 0.2 0.2 {}
T {4u/4u MPU units (Vdsat 0.4 V at tt): low gm for noise and offset} 1290 300 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=COP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l53 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CON model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l55 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {1 pF a side to VSS: the hold bandwidth and so the OTA noise (kT/C) fall by a quarter; settling at ss_cold has the margin} 1890 -10 0 0 0.2 0.2 {}
