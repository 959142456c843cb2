* settle: kaus2d_core, VIN alternating VCM -/+ 0.8 V; CLKA a PWL with the clock's edges, in which one hold
* of each sign is stretched to 5.2 us (review finding R2). Controls from the bench: PD high until 0.3 us, PRE and SEN
* released 5 ns after the CLKA rise at 1.5 us. Holds: 2.0 (-FS), 3.0 (+FS), 4.0 (-FS), 5.0 (+FS, stretched),
* 10.7 us (-FS, stretched). Figure: err_pct = abs(V(ph2 + 450 ns) - V(ph2 + 5 us)), both in the same
* stretched hold, / 1.6 V, worst sign (benches/post.py settle).
* Supplies, VCM and VIN rise from 0 in the first 0.1 us, so the operating point at t = 0 is the trivial
* all-off one (the latches' operating point does not converge reliably; doc/design-notes.md).
.include spice/kaus2d_core.spice
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})
VCLKA clka0 0 PWL(0 0 1.5u 0 1.502u {vddd} 2.0u {vddd} 2.002u 0 2.5u 0 2.502u {vddd} 3.0u {vddd}
+ 3.002u 0 3.5u 0 3.502u {vddd} 4.0u {vddd} 4.002u 0 4.5u 0 4.502u {vddd} 5.0u {vddd} 5.002u 0
+ 10.2u 0 10.202u {vddd} 10.7u {vddd} 10.702u 0)
RCLKA clka0 clka 100
VPD pd0 0 PWL(0 0 0.1u {vddd} 0.3u {vddd} 0.302u 0)
RPD pd0 pd 100
VPRE pre0 0 PWL(0 {vddd} 1.505u {vddd} 1.507u 0)
RPRE pre0 pre 100
VSEN sen0 0 PWL(0 0 1.505u 0 1.507u {vddd})
RSEN sen0 sen 100
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 0.7 2.2u 0.7 2.202u 2.3 3.2u 2.3 3.202u 0.7 4.2u 0.7 4.202u 2.3 5.2u 2.3 5.202u 0.7)
RVIN vin0 vin 1k
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xdut vin vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core
.control
save v(outp) v(outn) v(xdut.ph2)
tran 2n 15.8u
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
set wr_vecnames
set wr_singlescale
wrdata settle.txt vd ph2
.endc
.end
