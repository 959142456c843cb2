* thd: kaus2d_core samples a coherent full-scale sine, 29 cycles in 64 samples at 1 MS/s
* (f = 29/64 MHz = 453.125 kHz), amplitude 0.8 V about VCM. Controls from the bench, released at 1.5 us.
* Figure: thd_dbc from the 64 held values after the first (harmonics 2-10 at their aliased bins;
* benches/post.py thd); also amp_v, the held amplitude.
* Supplies, VCM and VIN's DC part rise from 0 in the first 0.1 us, so the operating point at t = 0 is the trivial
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
* VIN = VCM level (rising from 0 in 0.1 us) plus a sine from 0: the operating point at t = 0 is all-off.
VVDC vin0 vsin PWL(0 0 0.1u 1.5)
VVIN vsin 0 SIN(0 0.8 453.125k 0 0 0)
RVIN vin0 vin 1k
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xdut vin vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core
.control
save v(outp) v(outn) v(xdut.ph2)
tran 2n 67.0u
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
set wr_vecnames
set wr_singlescale
wrdata thd.txt vd ph2
.endc
.end
