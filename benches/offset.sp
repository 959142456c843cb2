* offset: kaus2d_core with VIN = VCM, one mismatch sample a run (signoff draws 30 with fixed seeds).
* Controls from the bench: PD high until 0.3 us, PRE and SEN released at 1.5 us (review finding R9: no
* full wake per sample).
* Figure: vos_mv = mean of the 4 held values after the first (benches/post.py offset).
* Supplies, VCM and VIN rise from 0 in the first 0.1 us, so the operating point at t = 0 is the trivial
* all-off one (the latches' operating point does not converge reliably; doc/design-notes.md).
.include spice/kaus2d_core.spice
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})
VCLKA clka0 0 PULSE(0 {vddd} 1.5u 2n 2n 498n 1u)
RCLKA clka0 clka 100
VPD pd0 0 PWL(0 0 0.1u {vddd} 0.3u {vddd} 0.302u 0)
RPD pd0 pd 100
VPRE pre0 0 PWL(0 {vddd} 1.505u {vddd} 1.507u 0)
RPRE pre0 pre 100
VSEN sen0 0 PWL(0 0 1.505u 0 1.507u {vddd})
RSEN sen0 sen 100
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 1.5)
RVIN vin0 vin 1k
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xdut vin vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core
.control
save v(outp) v(outn) v(xdut.ph2)
tran 2n 6.6u
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
set wr_vecnames
set wr_singlescale
wrdata offset.txt vd ph2
.endc
.end
