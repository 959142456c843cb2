* ----------------------------------------------------------------------------------------------
* kaus2d_swnet.spice Switches and capacitors of the S/H
* ----------------------------------------------------------------------------------------------
.subckt kaus2d_swnet VIN VINN VCM INP INN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B AVDD VSS
* INN is the summing node gp and INP is gn. Every switch is a set of separate kaus2d_tg units.

* S1p (ph1), VIN -> xp: 12 units = NMOS 24u / PMOS 120u: Ron <= 140 ohm, variation <= 62 ohm over
* 0.7-2.3 V at AVDD 3.0 V at the three corners (and <= 90 ohm at ss 125 C, where 10 units gave 104),
* so the tracking delay distortion stays near -70 dBc.
XS1p0 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p1 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p2 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p3 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p4 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p5 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p6 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p7 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p8 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p9 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p10 VIN xp PH1 PH1B AVDD VSS kaus2d_tg
XS1p11 VIN xp PH1 PH1B AVDD VSS kaus2d_tg

* S1n (ph1), VINN -> xn: the same 12 units as S1p, for the same tracking limits, because VINN moves
* in differential use. With VINN tied to VCM for single-ended use, xn's return to VCM at each ph1
* rise kicks the VCM pin by up to 66 mV (tt, 36-45 mV with 4 units). Through the 100 ohm it is
* under 0.06 mV 50 ns later and under 0.015 mV from 100 ns on, as with 4 units.
XS1n0 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n1 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n2 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n3 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n4 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n5 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n6 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n7 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n8 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n9 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n10 VINN xn PH1 PH1B AVDD VSS kaus2d_tg
XS1n11 VINN xn PH1 PH1B AVDD VSS kaus2d_tg

* S2 (ph1e), gp -> VCM and gn -> VCM: one unit each, the smallest switch: its charge injection on the
* floating g nodes is what reaches the output, and only its mismatch is differential.
* Ron about 1.3 kohm at 1.5 V: tau about 3 ns with C_I + C_F, against a 490 ns sample phase.
XS2p INN VCM PH1E PH1EB AVDD VSS kaus2d_tg
XS2n INP VCM PH1E PH1EB AVDD VSS kaus2d_tg

* S3 (ph1), OUTP - OUTN short: 2 units (Ron about 0.7 kohm near VCM): clears the differential charge of
* C_F and the 2 pF loads (tau about 0.7 ns differential) in the sample phase.
XS30 OUTP OUTN PH1 PH1B AVDD VSS kaus2d_tg
XS31 OUTP OUTN PH1 PH1B AVDD VSS kaus2d_tg

* S4 (ph2), xp - xn short: 4 units (Ron <= 0.4 kohm over 1.1-1.9 V): in series with C_I/2 inside the
* hold loop its pole sits above 1 GHz, far above the OTA's 15 MHz GBW.
XS40 xp xn PH2 PH2B AVDD VSS kaus2d_tg
XS41 xp xn PH2 PH2B AVDD VSS kaus2d_tg
XS42 xp xn PH2 PH2B AVDD VSS kaus2d_tg
XS43 xp xn PH2 PH2B AVDD VSS kaus2d_tg

* Capacitors, 1 pF MIM each (1.5 fF/um2, 25.8 x 25.8 um). The top plate (PLUS, c0) is on g, so the
* bottom plate's larger parasitic lands on x and on the output, where it does not lower beta.
XCIp INN xp cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCIn INP xn cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCFp INN OUTP cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCFn INP OUTN cap_cmim w=25.8e-6 l=25.8e-6 m=1

* Estimated parasitics to substrate. A MIM bottom plate (Metal5, 666 um2) is about 7 fF with its
* fringe, a top plate's TopMetal1 lead about 1 fF, and minimum-width wiring about 0.04 fF/um, so
* 3-5 fF for each 80-120 um run. Switch junctions are in the MOS models.
* x: C_I bottom plate 7 fF + 3 fF of wire to S1 and S4.
XCPxp xp VSS cparasitic C=10f
XCPxn xn VSS cparasitic C=10f
* g: two MIM top plates 2 x 1 fF + 4 fF of wire to S2 and the OTA gate.
XCPgp INN VSS cparasitic C=6f
XCPgn INP VSS cparasitic C=6f
* out: C_F bottom plate 7 fF + 5 fF of wire to S3 and the output pin.
XCPop OUTP VSS cparasitic C=12f
XCPon OUTN VSS cparasitic C=12f
* VIN and VINN: 3 fF of wire from each pin to its S1 bank.
XCPvin VIN VSS cparasitic C=3f
XCPvinn VINN VSS cparasitic C=3f
.ends kaus2d_swnet
