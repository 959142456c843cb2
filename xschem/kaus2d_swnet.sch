v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_swnet: switches and capacitors of the S/H. INN is the summing node gp, INP is gn.} 0 -520 0 0 0.3 0.3 {}
T {Every switch is a transmission gate of unit devices, NMOS 2u/0.45u (body VSS) and PMOS 10u/0.45u (body AVDD), drawn as vector instances.} 0 -480 0 0 0.2 0.2 {}
T {L is the minimum for the least Ron x C. The PMOS is 5x the NMOS because the hv PMOS is weak at ss -40 C, which flattens Ron over the high half.} 0 -455 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=VINN}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=INP}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=OUTP}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=OUTN}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=PH1}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=PH1B}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=PH1E}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=PH1EB}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=PH2}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=PH2B}
C {devices/iopin.sym} -400 -10 0 0 {name=p14 lab=AVDD}
C {devices/iopin.sym} -400 20 0 0 {name=p15 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS1PN[11:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MS1PP[11:0] l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {S1p (ph1), VIN to xp, 12 units: Ron <= 140 ohm and its variation <= 62 ohm over 0.7-2.3 V at AVDD 3.0 V} 90 -10 0 0 0.2 0.2 {}
T {at the three corners (<= 90 ohm at ss 125 C, where 10 units gave 104), so the tracking delay distortion} 90 15 0 0 0.2 0.2 {}
T {stays near -70 dBc} 90 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS1NN[11:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MS1NP[11:0] l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {S1n (ph1), VINN to xn, 12 units as S1p, for the same tracking limits, because VINN moves in differential use} 90 290 0 0 0.2 0.2 {}
T {With VINN on VCM, xn's return to VCM at each ph1 rise kicks the VCM pin by up to 66 mV (tt), under 0.06 mV} 90 315 0 0 0.2 0.2 {}
T {50 ns later through the 100 ohm and under 0.015 mV from 100 ns on} 90 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS2PN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MS2PP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -20 720 0 0 {name=l22 sig_type=std_logic lab=PH1EB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l23 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 720 0 1 {name=l24 sig_type=std_logic lab=AVDD}
T {S2 (ph1e), gp to VCM and gn to VCM, one unit each, the smallest switch: its charge injection on the floating} 90 590 0 0 0.2 0.2 {}
T {g nodes is what reaches the output, and only its mismatch is differential} 90 615 0 0 0.2 0.2 {}
T {Ron about 1.3 kohm at 1.5 V: tau about 3 ns with C_I + C_F, against a 490 ns sample phase} 90 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MS2NN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l25 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 20 930 0 1 {name=l27 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 900 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1020 0 0 {name=MS2NP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l29 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l30 sig_type=std_logic lab=PH1EB}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l31 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l32 sig_type=std_logic lab=AVDD}
T {S2 of gn, twin of the gp unit} 90 890 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS3N[1:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l34 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l35 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MS3P[1:0] l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l38 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l40 sig_type=std_logic lab=AVDD}
T {S3 (ph1), OUTP to OUTN, 2 units (Ron about 0.7 kohm near VCM): clears the differential charge of C_F and} 90 1190 0 0 0.2 0.2 {}
T {the 2 pF loads in the sample phase (tau about 0.7 ns differential)} 90 1215 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MS4N[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l41 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l42 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l43 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1620 0 0 {name=MS4P[3:0] l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l45 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l46 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l47 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l48 sig_type=std_logic lab=AVDD}
T {S4 (ph2), xp to xn, 4 units (Ron <= 0.4 kohm over 1.1-1.9 V): in series with C_I/2 inside the hold loop} 90 1490 0 0 0.2 0.2 {}
T {its pole sits above 1 GHz, far above the OTA's 15 MHz GBW} 90 1515 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CIP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l49 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l50 sig_type=std_logic lab=xp}
T {C_Ip 1 pF (1.5 fF/um2, 25.8 x 25.8 um), top plate (PLUS) on g, so the bottom plate's larger parasitic lands on x} 1690 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=CIN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 120 0 1 {name=l51 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1600 180 0 1 {name=l52 sig_type=std_logic lab=xn}
T {C_In 1 pF, twin of C_Ip} 1690 140 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CFP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l53 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l54 sig_type=std_logic lab=OUTP}
T {C_Fp 1 pF, top plate on g, bottom plate on the output, where it does not lower beta} 1690 290 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 450 0 0 {name=CFN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l55 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1600 480 0 1 {name=l56 sig_type=std_logic lab=OUTN}
T {C_Fn 1 pF, twin of C_Fp} 1690 440 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CDP[1:0] model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {End dummies of the P row: both plates on VSS, so C_Ip and C_Fp each see a MIM on both sides} 1690 590 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 750 0 0 {name=CDN[1:0] model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 720 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 780 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {End dummies of the N row, as the P row} 1690 740 0 0 0.2 0.2 {}
