v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_ota: fully differential folded cascode, PMOS input. OUTP-OUTN = A (INP-INN). Tail 100 uA, folding branches 50 uA a side, 200 uA in all. Units per the shared bias convention (MPU, MPC, MNU, MNC).} 0 -400 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {tail MPU unit 1 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {tail MPU unit 2 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MT3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {tail MPU unit 3 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MT4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 360 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {tail MPU unit 4 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MT5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 480 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {tail MPU unit 5 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MT6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 sig_type=std_logic lab=AVDD}
T {tail MPU unit 6 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MT7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 750 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 720 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {tail MPU unit 7 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MT8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 870 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 840 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 840 0 1 {name=l32 sig_type=std_logic lab=AVDD}
T {tail MPU unit 8 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MT9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l33 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 990 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 960 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 960 0 1 {name=l36 sig_type=std_logic lab=AVDD}
T {tail MPU unit 9 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MT10 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l37 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l38 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l40 sig_type=std_logic lab=AVDD}
T {tail MPU unit 10 of 10: 100 uA, 50 uA a side: pair gm, and slew I_tail/2 over C_L a side} 90 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M1A l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l42 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l43 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l44 sig_type=std_logic lab=TAIL}
T {input half 1A: two 40u/0.5u halves = 40 um2 a side (pair sigma 1.01 mV); W/L 160: moderate inversion, gm/Id ~10 at 50 uA; bulk on TAIL for headroom; halves for ABBA} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M1B l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l46 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l47 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l48 sig_type=std_logic lab=TAIL}
T {input half 1B: two 40u/0.5u halves = 40 um2 a side (pair sigma 1.01 mV); W/L 160: moderate inversion, gm/Id ~10 at 50 uA; bulk on TAIL for headroom; halves for ABBA} 90 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2A l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 30 0 1 {name=l50 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l51 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l52 sig_type=std_logic lab=TAIL}
T {input half 2A: two 40u/0.5u halves = 40 um2 a side (pair sigma 1.01 mV); W/L 160: moderate inversion, gm/Id ~10 at 50 uA; bulk on TAIL for headroom; halves for ABBA} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=M2B l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 150 0 1 {name=l54 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 380 120 0 0 {name=l55 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 120 0 1 {name=l56 sig_type=std_logic lab=TAIL}
T {input half 2B: two 40u/0.5u halves = 40 um2 a side (pair sigma 1.01 mV); W/L 160: moderate inversion, gm/Id ~10 at 50 uA; bulk on TAIL for headroom; halves for ABBA} 490 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=MSP1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l57 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 270 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 240 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 1 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=MSP2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l61 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 390 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 360 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 360 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 2 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MSP3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l65 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 510 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 3 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MSP4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 630 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 4 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MSP5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l73 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 750 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 720 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 720 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 5 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=MSP6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 1 {name=l77 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 870 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 840 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 840 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 6 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=MSP7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l81 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 990 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 960 0 0 {name=l83 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 420 960 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 7 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1080 0 0 {name=MSP8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l85 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 1110 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l87 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 8 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MSP9 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l89 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l91 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 9 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1320 0 0 {name=MSP10 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l93 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l95 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 10 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 490 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l97 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l99 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 1 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MSN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 1 {name=l101 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 150 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 120 0 0 {name=l103 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 120 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 2 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MSN3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l105 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 270 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 240 0 0 {name=l107 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 240 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 3 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MSN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l109 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 390 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 360 0 0 {name=l111 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 360 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 4 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MSN5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l113 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 510 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 480 0 0 {name=l115 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 480 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 5 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MSN6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l117 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 600 0 0 {name=l119 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 6 of 10 on VBN: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=MSN7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l121 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 750 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 720 0 0 {name=l123 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 820 720 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 7 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 840 0 0 {name=MSN8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 1 {name=l125 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 870 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 840 0 0 {name=l127 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 820 840 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 8 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 960 0 0 {name=MSN9 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l129 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 990 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 960 0 0 {name=l131 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 820 960 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 9 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1080 0 0 {name=MSN10 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l133 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l135 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 820 1080 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {folding sink MNU unit 10 of 10 on CMC: 100 uA = 50 pair + 50 branch; separate 4 um2 units (sigma 1.3 mV in all); 4 of 10 on CMC set the CMFB gain} 890 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MCP1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l137 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l138 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l139 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 1 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 890 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1320 0 0 {name=MCP2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1290 0 1 {name=l141 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l142 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l143 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 2 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 890 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MCP3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l145 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l146 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l147 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 3 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MCP4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l149 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l150 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l151 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 4 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MCP5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l153 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l154 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l155 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 5 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 360 0 0 {name=MCP6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l157 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l158 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l159 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 6 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MCP7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l161 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l162 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l163 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 7 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MCP8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l165 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l166 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l167 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 8 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=MCP9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l169 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l170 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l171 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 9 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 840 0 0 {name=MCP10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l173 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l174 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l175 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 10 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MCN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l177 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l178 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l179 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 1 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1080 0 0 {name=MCN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l181 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l182 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l183 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 2 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MCN3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l185 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l186 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l187 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 3 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1320 0 0 {name=MCN4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l189 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l190 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l191 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 4 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1290 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MCN5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l193 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l194 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l195 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 5 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 120 0 0 {name=MCN6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l197 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l198 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l199 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 6 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1690 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MCN7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l201 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l202 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l203 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 7 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1690 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 360 0 0 {name=MCN8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l205 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l206 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l207 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 8 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1690 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MCN9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l209 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l210 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l211 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 9 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1690 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MCN10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l213 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l214 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l215 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {NMOS cascode MNC unit 10 of 10: 10 units share 50 uA (5 uA each): more gm ro and less Vdsat than at 10 uA, for gain at the low output edge} 1690 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 720 0 0 {name=MPP1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l217 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l218 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l219 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l220 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 1 of 5 over the load, 50 uA} 1690 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 840 0 0 {name=MPP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l221 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l222 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l223 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1620 840 0 1 {name=l224 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 2 of 5 over the load, 50 uA} 1690 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=MPP3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l225 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l226 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l227 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l228 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 3 of 5 over the load, 50 uA} 1690 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1080 0 0 {name=MPP4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1050 0 1 {name=l229 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1620 1110 0 1 {name=l230 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 1080 0 0 {name=l231 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1620 1080 0 1 {name=l232 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 4 of 5 over the load, 50 uA} 1690 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MPP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l233 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l234 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l235 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l236 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 5 of 5 over the load, 50 uA} 1690 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1320 0 0 {name=MLP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1290 0 1 {name=l237 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l238 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l239 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 1320 0 1 {name=l240 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 1 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 1690 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MLP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l241 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l242 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l243 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l244 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 2 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 120 0 0 {name=MLP3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l245 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l246 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l247 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l248 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 3 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2090 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 240 0 0 {name=MLP4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l249 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l250 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l251 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 240 0 1 {name=l252 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 4 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2090 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 360 0 0 {name=MLP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l253 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l254 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l255 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 360 0 1 {name=l256 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 5 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2090 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=MPN1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l257 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l258 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l259 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l260 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 1 of 5 over the load, 50 uA} 2090 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPN2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l261 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l262 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l263 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l264 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 2 of 5 over the load, 50 uA} 2090 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 720 0 0 {name=MPN3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l265 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l266 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l267 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l268 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 3 of 5 over the load, 50 uA} 2090 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 840 0 0 {name=MPN4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l269 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l270 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l271 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 840 0 1 {name=l272 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 4 of 5 over the load, 50 uA} 2090 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 960 0 0 {name=MPN5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l273 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l274 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l275 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l276 sig_type=std_logic lab=AVDD}
T {PMOS cascode MPC unit 5 of 5 over the load, 50 uA} 2090 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1080 0 0 {name=MLN1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1050 0 1 {name=l277 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2020 1110 0 1 {name=l278 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1980 1080 0 0 {name=l279 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 1080 0 1 {name=l280 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 1 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2090 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MLN2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l281 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l282 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l283 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l284 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 2 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2090 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1320 0 0 {name=MLN3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1290 0 1 {name=l285 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=l286 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l287 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 1320 0 1 {name=l288 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 3 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2090 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MLN4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l289 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l290 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l291 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l292 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 4 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 120 0 0 {name=MLN5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l293 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l294 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l295 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l296 sig_type=std_logic lab=AVDD}
T {PMOS load MPU unit 5 of 5: 50 uA = I_tail/2, so both outputs slew alike; low gm (Vov 0.5 V) keeps its offset share near 0.3 mV} 2490 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 240 0 0 {name=CWINP model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2400 210 0 1 {name=l297 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {estimated wire load: input gate wiring} 2490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 360 0 0 {name=CWINN model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l299 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2400 390 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {estimated wire load: input gate wiring} 2490 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 480 0 0 {name=CWOUTP model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2400 450 0 1 {name=l301 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2400 510 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {estimated wire load: output wiring to C_F, CMFB, load} 2490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=CWOUTN model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l303 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {estimated wire load: output wiring to C_F, CMFB, load} 2490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 720 0 0 {name=CWFP model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2400 690 0 1 {name=l305 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2400 750 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {estimated wire load: folding node wiring} 2490 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 840 0 0 {name=CWFN model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2400 810 0 1 {name=l307 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {estimated wire load: folding node wiring} 2490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 960 0 0 {name=CWLP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l309 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 2400 990 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {estimated wire load: cascode node wiring} 2490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1080 0 0 {name=CWLN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2400 1050 0 1 {name=l311 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2400 1110 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {estimated wire load: cascode node wiring} 2490 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=CWTAIL model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l313 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {estimated wire load: tail node wiring} 2490 1190 0 0 0.2 0.2 {}
