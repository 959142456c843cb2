v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_cmfb: switched-capacitor CMFB. C_C senses the output CM onto CMC; C_S is charged to VCM-VCMREF in PH2 (hold) and paralleled with C_C in PH1 (sample), so the refresh kick lands in the sample phase and the hold load is C_C alone. PRE presets C_C and C_S.} 0 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=VCMREF}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=CMC}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=PH1}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=PH1B}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=PH2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=PH2B}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=PRE}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=PREB}
C {devices/iopin.sym} -400 30 0 0 {name=p12 lab=AVDD}
C {devices/iopin.sym} -400 60 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=OUTP}
T {C_C 0.2 pF: OUTP to CMC; bottom plate on the driven output, clean top plate on CMC} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=CCN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 1 {name=l3 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 0 150 0 1 {name=l4 sig_type=std_logic lab=OUTN}
T {C_C 0.2 pF: OUTN to CMC; twin of CCP} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CSP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 0 270 0 1 {name=l6 sig_type=std_logic lab=SPA}
T {C_S 0.2 pF = C_C: refreshes the C_C charge in one period; bottom plate on the output side} 90 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=CSN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 1 {name=l7 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 0 390 0 1 {name=l8 sig_type=std_logic lab=SNA}
T {C_S 0.2 pF: twin of CSP; top plates share SB (both go to VCMREF or CMC)} 90 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l21 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l22 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l23 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {TG 1A NMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MP1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l26 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l27 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {TG 1A PMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 90 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 420 30 0 1 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {TG 1B NMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MP1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 420 150 0 1 {name=l34 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 380 120 0 0 {name=l35 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 420 120 0 1 {name=l36 sig_type=std_logic lab=AVDD}
T {TG 1B PMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=MN1C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l37 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 270 0 1 {name=l38 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 380 240 0 0 {name=l39 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 420 240 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {switch 1C, NMOS only: CMC and SB sit near VCMREF (0.95-1.15 V), where an NMOS has 1.8 V of drive (about 4 kohm); no PMOS n-well junction leaks onto the high-impedance CMC from AVDD at 125 C} 490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=MN2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l41 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 420 390 0 1 {name=l42 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 380 360 0 0 {name=l43 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 420 360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {TG 2A NMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 480 0 0 {name=MP2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l45 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 510 0 1 {name=l46 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 380 480 0 0 {name=l47 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 420 480 0 1 {name=l48 sig_type=std_logic lab=AVDD}
T {TG 2A PMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l49 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 420 630 0 1 {name=l50 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 380 600 0 0 {name=l51 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {TG 2B NMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 720 0 0 {name=MP2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l53 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 750 0 1 {name=l54 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 380 720 0 0 {name=l55 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 420 720 0 1 {name=l56 sig_type=std_logic lab=AVDD}
T {TG 2B PMOS: 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=MN2C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 1 {name=l57 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 870 0 1 {name=l58 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 380 840 0 0 {name=l59 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 420 840 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {switch 2C, NMOS only: CMC and SB sit near VCMREF (0.95-1.15 V), where an NMOS has 1.8 V of drive (about 4 kohm); no PMOS n-well junction leaks onto the high-impedance CMC from AVDD at 125 C} 490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=MN3A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l61 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 420 990 0 1 {name=l62 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 380 960 0 0 {name=l63 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 420 960 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {TG 3A NMOS: PRE charges C_S to VCM-VCMREF (R4); 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1080 0 0 {name=MP3A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l65 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 1110 0 1 {name=l66 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l67 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l68 sig_type=std_logic lab=AVDD}
T {TG 3A PMOS: PRE charges C_S to VCM-VCMREF (R4); 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MN3B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l70 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l71 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {TG 3B NMOS: PRE charges C_S; 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1320 0 0 {name=MP3B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l73 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l74 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l75 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l76 sig_type=std_logic lab=AVDD}
T {TG 3B PMOS: PRE charges C_S; 1u/0.45u and 2u/0.45u: a few kohm into 0.2-0.4 pF (ns), small injection that moves only the CM} 490 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l77 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l78 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 780 0 0 0 {name=l79 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 820 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {switch 3C, NMOS only: PRE charges C_S; CMC and SB sit near VCMREF (0.95-1.15 V), where an NMOS has 1.8 V of drive (about 4 kohm); no PMOS n-well junction leaks onto the high-impedance CMC from AVDD at 125 C} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MN4A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 820 150 0 1 {name=l82 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 120 0 0 {name=l83 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 820 120 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {TG 4A NMOS: PRE holds OUTP at VCM against the OTA output current (about 1.5 kohm)} 890 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MP4A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l85 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 820 270 0 1 {name=l86 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 240 0 0 {name=l87 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 820 240 0 1 {name=l88 sig_type=std_logic lab=AVDD}
T {TG 4A PMOS: PRE holds OUTP at VCM against the OTA output current (about 1.5 kohm)} 890 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MN4B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l89 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 390 0 1 {name=l90 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 360 0 0 {name=l91 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 820 360 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {TG 4B NMOS: PRE holds OUTN at VCM against the OTA output current} 890 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=MP4B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l93 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 820 510 0 1 {name=l94 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 480 0 0 {name=l95 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 820 480 0 1 {name=l96 sig_type=std_logic lab=AVDD}
T {TG 4B PMOS: PRE holds OUTN at VCM against the OTA output current} 890 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN4C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l97 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 820 630 0 1 {name=l98 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 780 600 0 0 {name=l99 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 820 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {switch 4C, NMOS only: PRE holds CMC at VCMREF, so C_C holds VCM-VCMREF; CMC and SB sit near VCMREF (0.95-1.15 V), where an NMOS has 1.8 V of drive (about 4 kohm); no PMOS n-well junction leaks onto the high-impedance CMC from AVDD at 125 C} 890 590 0 0 0.2 0.2 {}
