v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kaus2d_lsup: DVDD to AVDD level shifter, cross-coupled hv PMOS with hv NMOS pull-downs (>= 6x, 27x in W/L)} -400 -300 0 0 0.3 0.3 {}
T {IN, INB complementary DVDD-level (INB from a kit inverter). OUT follows IN at AVDD level, OUTB its complement.} -400 -270 0 0 0.3 0.3 {}
T {n1 = not IN, n2 = IN (internal, AVDD level). No static current in either state.} -400 -240 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -150 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -120 0 0 {name=p2 lab=INB}
C {devices/opin.sym} -400 -90 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} -400 -60 0 0 {name=p4 lab=OUTB}
C {devices/iopin.sym} -400 -30 0 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN1: w 6u L min: 1.08 V gate drive at ss -40 C gives ~200 uA, >5x MP1 at Vsg 3.6 V (W/L 27x)} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MN2: as MN1 (INB from a DVDD inverter), symmetric for small skew} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {MP1: weak cross-coupled load, w 0.5u l 1u: loses the fight to MN1, still lifts n1 in ~1 ns} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l14 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {MP2: as MP1} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 280 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN3: output inverter OUT = not n1 (= IN): 2u/5u drives the clock generator input or a bias PD pin in < 1 ns} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MP3 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l21 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 280 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 250 0 0 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 250 0 1 {name=l24 sig_type=std_logic lab=AVDD}
T {MP3: PMOS 2.5x NMOS for equal edges} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l25 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l27 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MN4: output inverter OUTB = not n2, same as OUT so both internal nodes see equal load} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MP4 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l30 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l31 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l32 sig_type=std_logic lab=AVDD}
T {MP4: as MP3} 1860 290 0 0 0.2 0.2 {}
