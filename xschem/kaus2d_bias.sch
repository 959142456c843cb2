v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_bias: constant-gm beta multiplier (K = 4, rppd R1) for I_U = 10 uA at tt, replica unit stacks for VBP, VBPC, VBNC, VCMREF,} -400 -400 0 0 0.3 0.3 {}
T {start-up that injects only while the core is off and then holds no current, and power-down forcing every gate to its rail.} -400 -370 0 0 0.3 0.3 {}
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
T {MN1: core diode: one MNU unit, so NA is a unit gate at I_U} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2A w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MN2A: K=4 side: unit 1 of 4 separate units (own mismatch draw)} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2B w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MN2B: K=4 side: unit 2 of 4} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2C w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN2C: K=4 side: unit 3 of 4} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN2D w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN2D: K=4 side: unit 4 of 4} 1540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 w=1e-6 l=7.89e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l21 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {R1: 18.7k (72 sq x 260 ohm): I_U*R1 = dVgs(1 vs 4 units) at 10 uA, tt; drawn as 8 stripes of 7.89u with 7 bends, (b+1) l plus the bends = 72u} 1940 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 20 300 0 1 {name=l26 sig_type=std_logic lab=AVDD}
T {MP1: core mirror: one MPU unit} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 420 300 0 1 {name=l30 sig_type=std_logic lab=AVDD}
T {MP2: core mirror diode: one MPU unit (1:1)} 340 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MPA w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=AVDD}
T {MPA: unit source, Vsd ~ that of MP1, copies I_U} 740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNCA w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=NCA}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {MNCA: MNC replica: puts the MNUA drain where the OTA puts MNU drains} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNUA w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l39 sig_type=std_logic lab=NCA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MNUA: MNU replica (4u/4u, the OTA sink unit): VCMREF = unit NMOS gate at I_U, cascoded as in the OTA} 1540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPV w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l46 sig_type=std_logic lab=AVDD}
T {MPV: unit source of I_U for the VBNC stack} 1940 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNCV w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MNCV: MNC replica diode: VBNC = Vgs(MNC at I_U, same Vsb) + V(ND)} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MNX w=40u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l51 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {MNX: wide short diode near threshold (W/L 80): V(ND) = MNU drain 0.51 ff_hot .. 0.63 tt .. 0.72 ss_cold, ~60 mV lower than W/L 20 for the OTA's low output edge} 340 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPUB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 630 0 1 {name=l57 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l58 sig_type=std_logic lab=AVDD}
T {MPUB: MPU replica: VBP = unit PMOS gate at I_U} 740 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPCB w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l59 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l60 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l61 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l62 sig_type=std_logic lab=AVDD}
T {MPCB: MPC replica: MPUB Vsd as in the OTA (low-voltage cascode diode)} 1140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MNCB w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l63 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l64 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l65 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {MNCB: cascode of the I_U sink: keeps MNUB at the OTA unit Vds} 1540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNUB w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l67 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l68 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {MNUB: unit sink of I_U, gate on VCMREF and cascoded as MNUA: copies the PMOS-mirrored I_U exactly (P and N units within 0.3%)} 1940 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPY w=24u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l71 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l72 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 20 900 0 1 {name=l74 sig_type=std_logic lab=AVDD}
T {MPY: wide PMOS diode near threshold: AVDD-V(NE) = MPU drop, 0.70 ff_hot .. 0.87 ss_cold} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPCE w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l75 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 380 900 0 0 {name=l76 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 930 0 1 {name=l77 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 900 0 1 {name=l78 sig_type=std_logic lab=AVDD}
T {MPCE: MPC replica diode, bulk at AVDD as in the OTA: VBPC} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MNUE w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l79 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 780 900 0 0 {name=l80 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 820 930 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {MNUE: unit sink of I_U, gate on VCMREF; no cascode (VBPC is only ~0.7 V at ss_cold, 3.0 V)} 740 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l83 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l84 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l85 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l86 sig_type=std_logic lab=AVDD}
T {MS2: precharges SU to AVDD during power-down (no current: MS3 is off then)} 1140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CSU model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l87 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l88 sig_type=std_logic lab=AVDD}
T {CSU: 200 fF: SU follows an AVDD ramp (PD low); top plate on SU, bottom on AVDD} 1540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MS3 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l89 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l90 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MS3: discharges SU once the core runs; holds it at VSS, no static current} 1940 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l93 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MS1: injector: NP to NA while SU is high, ~100 uA peak, off when SU = 0} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MSW w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l97 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l98 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l99 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MSW: opens the injector path in power-down (else NP..NA would conduct)} 340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MPD1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l101 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l102 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l103 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l104 sig_type=std_logic lab=AVDD}
T {MPD1: PD: core PMOS gates to AVDD} 740 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MND1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l105 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MND1: PD: core NMOS gates to VSS} 1140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MPD2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l109 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l110 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l111 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l112 sig_type=std_logic lab=AVDD}
T {MPD2: PD: VBP to AVDD} 1540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPD3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l113 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l114 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l115 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l116 sig_type=std_logic lab=AVDD}
T {MPD3: PD: VBPC to AVDD} 1940 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MND2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l117 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MND2: PD: VCMREF to VSS} -60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MND3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l121 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l122 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MND3: PD: VBNC to VSS} 340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=CVCM model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l125 sig_type=std_logic lab=VCMREF}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {CVCM: 1 pF: holds VCMREF against the CMFB reference switch kicks; adds ~0.1 us to start-up} 740 1560 0 0 0.15 0.15 {}
