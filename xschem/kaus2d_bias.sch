v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_bias: constant-gm beta multiplier (K = 4, rppd R1) for I_U = 5.44 uA at tt, the VBP gate from its own mirror diode,} -400 -400 0 0 0.3 0.3 {}
T {replica stacks for VCMREF, VBNC and VBPC, a start-up that injects and kicks only while SU is high, and power-down forcing every gate to its rail.} -400 -370 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=PDB}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=VBPC}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=VBNC}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=VCMREF}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=AVDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN1: core diode, one 2u/2u unit; K = 4 over R1 sets gm, not current, so I_U spans 4.03 to 8.19 uA} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2A w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MN2A: K = 4 side, unit 1 of 4 (own mismatch draw)} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2B w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MN2B: K = 4 side, unit 2 of 4} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2C w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN2C: K = 4 side, unit 3 of 4} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN2D w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN2D: K = 4 side, unit 4 of 4} 1540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1e-6 l=11.87e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l21 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 0 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {R1: 27.1k (104 sq: 8 stripes of 11.87u, 7 bends): I_U = 5.44 uA at tt, 4.03 uA at ss_cold over the 4 uA floor, the OTA within 66 uA} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 330 0 1 {name=l25 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l26 sig_type=std_logic lab=AVDD}
T {MP1: core mirror, one MPU unit (4u/4u)} 340 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 300 0 1 {name=l30 sig_type=std_logic lab=AVDD}
T {MP2: core mirror diode, one MPU unit: its gate is VBP, the OTA's tail and loads copy it} 740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPA w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l33 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l34 sig_type=std_logic lab=AVDD}
T {MPA: unit source of I_U for the VCMREF stack} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNCA w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l35 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l37 sig_type=std_logic lab=NCA}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {MNCA: MNC replica: puts the MNUA drain where the OTA puts the sink drains} 1540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNUA w=2u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=NCA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MNUA: MNU replica (2u/7u, the OTA sink unit): VCMREF = unit sink gate at I_U, cascoded as in the OTA} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPV1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 630 0 1 {name=l45 sig_type=std_logic lab=NV}
C {devices/lab_pin.sym} 420 600 0 1 {name=l46 sig_type=std_logic lab=AVDD}
T {MPV1: two MPU units in series feed the VBNC diode about I_U/2} 340 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPV2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l47 sig_type=std_logic lab=NV}
C {devices/lab_pin.sym} 780 600 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 630 0 1 {name=l49 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 600 0 1 {name=l50 sig_type=std_logic lab=AVDD}
T {MPV2: second MPU unit of the VBNC feed} 740 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MND w=1u l=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l51 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l52 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {MND: long diode (W/L 1/14): VBNC = Vt + 2 Vov, so the sink drains track the sinks' own Vdsat over corners} 1140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPY w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l56 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l57 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 sig_type=std_logic lab=AVDD}
T {MPY: wide PMOS diode near threshold: MPU drains at AVDD - 0.7 (ff_hot) .. 0.89 V (ss_cold)} 1540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPCE w=1.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l59 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} -20 900 0 0 {name=l60 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 930 0 1 {name=l61 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 900 0 1 {name=l62 sig_type=std_logic lab=AVDD}
T {MPCE: MPC replica diode at I_U/3 (1.3u/1u, the density of the 4u/1u cascodes at I_U), bulk at AVDD: VBPC} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNUE1 w=2u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l63 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 380 900 0 0 {name=l64 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 420 930 0 1 {name=l65 sig_type=std_logic lab=NUE1}
C {devices/lab_pin.sym} 420 900 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {MNUE1: three MNU units in series on VCMREF sink about I_U/3 for the VBPC stack} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MNUE2 w=2u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l67 sig_type=std_logic lab=NUE1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l68 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 820 930 0 1 {name=l69 sig_type=std_logic lab=NUE2}
C {devices/lab_pin.sym} 820 900 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {MNUE2: second unit of the VBPC sink} 740 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNUE3 w=2u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l71 sig_type=std_logic lab=NUE2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l72 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {MNUE3: third unit of the VBPC sink} 1140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l76 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l77 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l78 sig_type=std_logic lab=AVDD}
T {MS2: precharges SU to AVDD during power-down (no current: MS3 is off then)} 1540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CSU model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l79 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l80 sig_type=std_logic lab=AVDD}
T {CSU: 200 fF: SU follows an AVDD ramp (PD low); top plate on SU, bottom on AVDD} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MS3 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l81 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l82 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l83 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MS3: with MS3B discharges SU once NA and VCMREF are up; holds it at VSS, no static current} 340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MS3B w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l85 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l86 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {MS3B: keeps SU, and so the kick of VCMREF and VBNC, until VCMREF is near its final value} 740 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MS1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l89 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l90 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l91 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MS1: injector from VBP into NA while SU is high; 2u/1u starts the core in 20 ns with little VBP undershoot} 1140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MSW w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l93 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l94 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l95 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MSW: opens the injector path in power-down (else VBP..NA would conduct)} 1540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MS4 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l97 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l98 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l99 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MS4: kicks VCMREF from AVDD while SU is high: the 2 pF on VCMREF would take 0.6 us at I_U} -60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MSK w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l101 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l102 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l103 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MSK: opens the VCMREF kick in power-down} 340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MS5 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l105 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l106 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l107 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MS5: kicks VBNC from AVDD while SU is high, so the VCMREF stack conducts at once} 740 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MSL w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l109 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l110 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l111 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MSL: opens the VBNC kick in power-down} 1140 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MPD1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l113 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l114 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l115 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l116 sig_type=std_logic lab=AVDD}
T {MPD1: PD: VBP, the core PMOS gates, to AVDD} 1540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MND1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l117 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l118 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MND1: PD: core NMOS gates to VSS} -60 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPD3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l121 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l122 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l123 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l124 sig_type=std_logic lab=AVDD}
T {MPD3: PD: VBPC to AVDD} 340 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MND2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l125 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l126 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MND2: PD: VCMREF to VSS} 740 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MND3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l129 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l130 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {MND3: PD: VBNC to VSS} 1140 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CVCM model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l133 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {CVCM: 1 pF: holds VCMREF against the CMFB reference switch kicks} 1540 1860 0 0 0.15 0.15 {}
