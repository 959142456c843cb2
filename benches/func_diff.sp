kaus2d func_diff bench
* ----------------------------------------------------------------------------------------------
* func_diff.sp  Core held output for a differential input
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d_core.spice
.include benches/edges.spice

* supplies
* Supplies, VCM and the inputs ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and controls
XCLKA clka0 0 clock_source vhigh={vddd} start=1.5u
RCLKA clka0 clka 100
VPD pd0 0 PWL(0 0 0.1u {vddd} 0.3u {vddd} 0.302u 0)
RPD pd0 pd 100
VPRE pre0 0 PWL(0 {vddd} 1.505u {vddd} 1.507u 0)
RPRE pre0 pre 100
XSEN sen0 0 pulse_source vhigh={vddd} rise=1.505u
RSEN sen0 sen 100

* references and inputs
* VIN and VINN in antiphase, VIN - VINN = +0.8, -0.8, +0.4, -0.4 and 0 V at an input CM of 1.5 V,
* the same at 1.1 V, then 0, +0.8, -0.8, +0.4 and -0.4 V at 1.9 V. The zero-difference holds at
* 1.1 and 1.9 V follow each other, so they also give the held change for a 0.8 V CM step. Each
* level comes in the middle of a hold, and the first hold after release is not read.
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 1.9 3.25u 1.9 3.252u 1.1 4.25u 1.1 4.252u 1.7 5.25u 1.7 5.252u 1.3 6.25u 1.3
+ 6.252u 1.5 7.25u 1.5 7.252u 1.5 8.25u 1.5 8.252u 0.7 9.25u 0.7 9.252u 1.3 10.25u 1.3 10.252u 0.9
+ 11.25u 0.9 11.252u 1.1 12.25u 1.1 12.252u 1.9 13.25u 1.9 13.252u 2.3 14.25u 2.3 14.252u 1.5 15.25u 1.5
+ 15.252u 2.1 16.25u 2.1 16.252u 1.7)
RVIN vin0 vin 1k
VVINN vinn0 0 PWL(0 0 0.1u 1.1 3.25u 1.1 3.252u 1.9 4.25u 1.9 4.252u 1.3 5.25u 1.3 5.252u 1.7 6.25u 1.7
+ 6.252u 1.5 7.25u 1.5 7.252u 0.7 8.25u 0.7 8.252u 1.5 9.25u 1.5 9.252u 0.9 10.25u 0.9 10.252u 1.3
+ 11.25u 1.3 11.252u 1.1 12.25u 1.1 12.252u 1.9 13.25u 1.9 13.252u 1.5 14.25u 1.5 14.252u 2.3 15.25u 2.3
+ 15.252u 1.7 16.25u 1.7 16.252u 2.1)
RVINN vinn0 vinn 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test
Xdut vin vinn vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core

.control
save v(outp) v(outn) v(vin0) v(vinn0) v(vcm) v(xdut.inp) v(xdut.inn) v(xdut.ph2)
* Steps of up to 20 ns where the waveforms are quiet; every source corner restarts the step small.
tran 2n 17.6u 0 20n
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
* the levels from the sources: S1's kick shows on the input pins for a few ns after ph1 falls
let vinp = v(vin0)
let vinn = v(vinn0)
let vcm = v(vcm)
let gcm = (v(xdut.inp) + v(xdut.inn)) / 2
set wr_vecnames
set wr_singlescale
wrdata func_diff.txt vd ph2 vinp vinn vcm gcm
.endc
.end
