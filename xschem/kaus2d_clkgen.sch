v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_clkgen: three-phase non-overlapping clock generator (hv MOS, AVDD level)} -400 -300 0 0 0.3 0.3 {}
T {CLKH high = sample. Cross-coupled NOR3 non-overlap latch (NA, NB) with fed-back delayed phases (F1-F2, G1-G2).} -400 -270 0 0 0.3 0.3 {}
T {ph1e taken from en before the ph1 delay (D1-D2); ph1 = NAND(en, delayed en): rises with ph1e, falls t_e later.} -400 -240 0 0 0.3 0.3 {}
T {SEN low forces PH1, PH1E, PH2 low (complements high) through the third NOR inputs. Complements one stage ahead.} -400 -210 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -150 0 0 {name=p1 lab=CLKH}
C {devices/ipin.sym} -400 -120 0 0 {name=p2 lab=SEN}
C {devices/opin.sym} -400 -90 0 0 {name=p3 lab=PH1}
C {devices/opin.sym} -400 -60 0 0 {name=p4 lab=PH1B}
C {devices/opin.sym} -400 -30 0 0 {name=p5 lab=PH1E}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=PH1EB}
C {devices/opin.sym} -400 30 0 0 {name=p7 lab=PH2}
C {devices/opin.sym} -400 60 0 0 {name=p8 lab=PH2B}
C {devices/iopin.sym} -400 90 0 0 {name=p9 lab=AVDD}
C {devices/iopin.sym} -400 120 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNCK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=CLKH}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MNCK: CLKH inverter for the ph1 side; small, one gate load} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPCK l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=CLKH}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {MPCK: PMOS of CK (2.5x NMOS: hv PMOS mobility)} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNSE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=senb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=SEN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MNSE: SEN inverter; static enable, minimum useful size} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPSE l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l14 sig_type=std_logic lab=senb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=SEN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {MPSE: PMOS of SE (2.5x NMOS: hv PMOS mobility)} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNNAa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 280 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MNNAa: NOR A: ph1 side of the non-overlap latch; f2 (ph2 fed back) holds it off until ph2 is low; senb forces it off} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNNAb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 620 280 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 250 0 0 {name=l23 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 620 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MNNAb: parallel NMOS of NA} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MNNAc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l27 sig_type=std_logic lab=senb}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNNAc: parallel NMOS of NA} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MPNAa l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l30 sig_type=std_logic lab=nas1}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l31 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l32 sig_type=std_logic lab=AVDD}
T {MPNAa: series PMOS stack of NA: 3u each (1u effective); its slow rise only lengthens the non-overlap gap} 1860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPNAb l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=nas1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l34 sig_type=std_logic lab=nas2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l36 sig_type=std_logic lab=AVDD}
T {MPNAb: series PMOS of NA} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MPNAc l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l37 sig_type=std_logic lab=nas2}
C {devices/lab_pin.sym} 620 530 0 1 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 580 500 0 0 {name=l39 sig_type=std_logic lab=senb}
C {devices/lab_pin.sym} 620 500 0 1 {name=l40 sig_type=std_logic lab=AVDD}
T {MPNAc: series PMOS of NA} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MNNBa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l41 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l43 sig_type=std_logic lab=CLKH}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MNNBa: NOR B: ph2 side; f1 (ph1 fed back) holds it off until ph1 is low} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MNNBb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l45 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l47 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MNNBb: parallel NMOS of NB} 1860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNNBc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 780 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l51 sig_type=std_logic lab=senb}
C {devices/lab_pin.sym} 20 750 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MNNBc: parallel NMOS of NB} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MPNBa l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 1 {name=l53 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 780 0 1 {name=l54 sig_type=std_logic lab=nbs1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l55 sig_type=std_logic lab=CLKH}
C {devices/lab_pin.sym} 620 750 0 1 {name=l56 sig_type=std_logic lab=AVDD}
T {MPNBa: series PMOS stack of NB: 3u each (1u effective); its slow rise only lengthens the non-overlap gap} 660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MPNBb l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l57 sig_type=std_logic lab=nbs1}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l58 sig_type=std_logic lab=nbs2}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l59 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l60 sig_type=std_logic lab=AVDD}
T {MPNBb: series PMOS of NB} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 750 0 0 {name=MPNBc l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l61 sig_type=std_logic lab=nbs2}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l62 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l63 sig_type=std_logic lab=senb}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l64 sig_type=std_logic lab=AVDD}
T {MPNBc: series PMOS of NB} 1860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l65 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l67 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MNA1: a -> en (ph1e low-true); fans out to the ph1e and ph1 chains and the delay} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPA1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l69 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l70 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l71 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l72 sig_type=std_logic lab=AVDD}
T {MPA1: PMOS of A1 (2.5x NMOS: hv PMOS mobility)} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MNE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l73 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l75 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MNE1: ph1e chain: one gate after en, as the NAND in the ph1 chain, so ph1e rises with ph1} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=MPE1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l77 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l78 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l80 sig_type=std_logic lab=AVDD}
T {MPE1: PMOS of E1 (2.5x NMOS: hv PMOS mobility)} 1860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=MND1 l=2.15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l81 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l83 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MND1: delay for t_e (ph1e falls before ph1), two stages: L 2.15u gives t_e 1.30-2.71 ns drawn and extracted (ff -40 C 3.6 V to ff 125 C 3.0 V)} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1250 0 0 {name=MPD1 l=2.15u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l85 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l86 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l87 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l88 sig_type=std_logic lab=AVDD}
T {MPD1: PMOS of D1 (2.5x NMOS: hv PMOS mobility)} 660 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1250 0 0 {name=MND2 l=2.15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l89 sig_type=std_logic lab=edn}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l91 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MND2: second delay stage, as D1} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1250 0 0 {name=MPD2 l=2.15u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1220 0 1 {name=l93 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l94 sig_type=std_logic lab=edn}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l95 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l96 sig_type=std_logic lab=AVDD}
T {MPD2: PMOS of D2 (2.5x NMOS: hv PMOS mobility)} 1860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MNNDa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l97 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l98 sig_type=std_logic lab=nds}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l99 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MNNDa: NAND: ph1 = en or delayed en low: rises with ph1e, falls t_e after it} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MNNDb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l101 sig_type=std_logic lab=nds}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l103 sig_type=std_logic lab=edn}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MNNDb: series NMOS of ND, 2x wide for the stack} 660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPNDa l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l105 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l106 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l107 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l108 sig_type=std_logic lab=AVDD}
T {MPNDa: parallel PMOS of ND} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=MPNDb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l109 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l110 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l111 sig_type=std_logic lab=edn}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l112 sig_type=std_logic lab=AVDD}
T {MPNDb: parallel PMOS of ND} 1860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1750 0 0 {name=MNE2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l113 sig_type=std_logic lab=PH1EB}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l115 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {MNE2: PH1EB driver: 2 S2 PMOS gates (9 um2) ~60 fF} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1750 0 0 {name=MPE2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l117 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 1780 0 1 {name=l118 sig_type=std_logic lab=PH1EB}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l119 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l120 sig_type=std_logic lab=AVDD}
T {MPE2: PMOS of E2 (2.5x NMOS: hv PMOS mobility)} 660 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1750 0 0 {name=MNE3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l121 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l123 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MNE3: predriver of PH1E} 1260 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1750 0 0 {name=MPE3 l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1720 0 1 {name=l125 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 1780 0 1 {name=l126 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l127 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1820 1750 0 1 {name=l128 sig_type=std_logic lab=AVDD}
T {MPE3: PMOS of E3 (2.5x NMOS: hv PMOS mobility)} 1860 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNE4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l129 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l131 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {MNE4: PH1E driver: 2 S2 NMOS gates (1.8 um2) ~15 fF} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2000 0 0 {name=MPE4 l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l133 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l134 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l135 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l136 sig_type=std_logic lab=AVDD}
T {MPE4: PMOS of E4 (2.5x NMOS: hv PMOS mobility)} 660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MNP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l137 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l139 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {MNP2: PH1B driver: 26 swnet PMOS gates (S1p 12, S1n 12, S3 2; 117 um2) + the CMFB ph1 PMOS gates, ~0.6 pF: 10-90% edges ~0.5 ns at ff_hot} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2000 0 0 {name=MPP2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l141 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l142 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l143 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l144 sig_type=std_logic lab=AVDD}
T {MPP2: PMOS of P2 (2.5x NMOS: hv PMOS mobility)} 1860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2250 0 0 {name=MNP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l145 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l147 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {MNP3: predriver of PH1} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2250 0 0 {name=MPP3 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2220 0 1 {name=l149 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l150 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l151 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l152 sig_type=std_logic lab=AVDD}
T {MPP3: PMOS of P3 (2.5x NMOS: hv PMOS mobility)} 660 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2250 0 0 {name=MNP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l153 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l155 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {MNP4: PH1 driver: 18 + 8 TG NMOS gates (23 um2) ~0.15 pF} 1260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2250 0 0 {name=MPP4 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2220 0 1 {name=l157 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 2280 0 1 {name=l158 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1780 2250 0 0 {name=l159 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1820 2250 0 1 {name=l160 sig_type=std_logic lab=AVDD}
T {MPP4: PMOS of P4 (2.5x NMOS: hv PMOS mobility)} 1860 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=MNF1 l=3.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l161 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l163 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {MNF1: feedback delay: L 3.5u, two stages: ph2 rises >= 3 ns after ph1 falls at the fastest case, ff -40 C 3.6 V (plan: >= 2 ns)} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2500 0 0 {name=MPF1 l=3.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 1 {name=l165 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 2530 0 1 {name=l166 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l167 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 620 2500 0 1 {name=l168 sig_type=std_logic lab=AVDD}
T {MPF1: PMOS of F1 (2.5x NMOS: hv PMOS mobility)} 660 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2500 0 0 {name=MNF2 l=3.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 1 {name=l169 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l171 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {MNF2: second feedback delay stage} 1260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2500 0 0 {name=MPF2 l=3.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2470 0 1 {name=l173 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 2530 0 1 {name=l174 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l175 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 1820 2500 0 1 {name=l176 sig_type=std_logic lab=AVDD}
T {MPF2: PMOS of F2 (2.5x NMOS: hv PMOS mobility)} 1860 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2750 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l177 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l179 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {MNB1: b -> bn, as A1} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2750 0 0 {name=MPB1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2720 0 1 {name=l181 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 2780 0 1 {name=l182 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 580 2750 0 0 {name=l183 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 620 2750 0 1 {name=l184 sig_type=std_logic lab=AVDD}
T {MPB1: PMOS of B1 (2.5x NMOS: hv PMOS mobility)} 660 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2750 0 0 {name=MNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2720 0 1 {name=l185 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1220 2780 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 2750 0 0 {name=l187 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1220 2750 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {MNB2: as E1: same gate depth as ph1} 1260 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2750 0 0 {name=MPB2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2720 0 1 {name=l189 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 2780 0 1 {name=l190 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1780 2750 0 0 {name=l191 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1820 2750 0 1 {name=l192 sig_type=std_logic lab=AVDD}
T {MPB2: PMOS of B2 (2.5x NMOS: hv PMOS mobility)} 1860 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MNQ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l193 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l195 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {MNQ2: PH2B driver: 4 swnet + 8 CMFB TG PMOS gates (54 um2) ~0.3 pF} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3000 0 0 {name=MPQ2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l197 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l198 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l199 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l200 sig_type=std_logic lab=AVDD}
T {MPQ2: PMOS of Q2 (2.5x NMOS: hv PMOS mobility)} 660 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MNQ3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l201 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l203 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {MNQ3: predriver of PH2} 1260 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3000 0 0 {name=MPQ3 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2970 0 1 {name=l205 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 3030 0 1 {name=l206 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l207 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1820 3000 0 1 {name=l208 sig_type=std_logic lab=AVDD}
T {MPQ3: PMOS of Q3 (2.5x NMOS: hv PMOS mobility)} 1860 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3250 0 0 {name=MNQ4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3220 0 1 {name=l209 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l211 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {MNQ4: PH2 driver: 12 TG NMOS gates (11 um2) ~80 fF} 60 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3250 0 0 {name=MPQ4 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3220 0 1 {name=l213 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 3280 0 1 {name=l214 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 580 3250 0 0 {name=l215 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 620 3250 0 1 {name=l216 sig_type=std_logic lab=AVDD}
T {MPQ4: PMOS of Q4 (2.5x NMOS: hv PMOS mobility)} 660 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3250 0 0 {name=MNG1 l=3.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3220 0 1 {name=l217 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 1220 3280 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 3250 0 0 {name=l219 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1220 3250 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {MNG1: feedback delay, as F1: ph1 and ph1e rise >= 3 ns after ph2 falls at the fastest case} 1260 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3250 0 0 {name=MPG1 l=3.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3220 0 1 {name=l221 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 3280 0 1 {name=l222 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 1780 3250 0 0 {name=l223 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1820 3250 0 1 {name=l224 sig_type=std_logic lab=AVDD}
T {MPG1: PMOS of G1 (2.5x NMOS: hv PMOS mobility)} 1860 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3500 0 0 {name=MNG2 l=3.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l225 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l227 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {MNG2: second feedback delay stage} 60 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3500 0 0 {name=MPG2 l=3.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3470 0 1 {name=l229 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 3530 0 1 {name=l230 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 580 3500 0 0 {name=l231 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 620 3500 0 1 {name=l232 sig_type=std_logic lab=AVDD}
T {MPG2: PMOS of G2 (2.5x NMOS: hv PMOS mobility)} 660 3540 0 0 0.2 0.2 {}
