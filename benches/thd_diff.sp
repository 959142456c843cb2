kaus2d thd_diff bench
* ----------------------------------------------------------------------------------------------
* thd_diff.sp  Core THD, coherent differential full-scale sine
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
* Each input is its DC level (rising from 0 in 0.1 us) plus a sine from 0, VINN in antiphase, so
* the operating point at t = 0 is all-off and VIN - VINN is a 0.8 V sine.
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVDC vin0 vsin PWL(0 0 0.1u 1.5)
VVIN vsin 0 SIN(0 0.4 453.125k 0 0 0)
RVIN vin0 vin 1k
VVDCN vinn0 vsinn PWL(0 0 0.1u 1.5)
VVINN vsinn 0 SIN(0 -0.4 453.125k 0 0 0)
RVINN vinn0 vinn 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test
Xdut vin vinn vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core

.control
save v(outp) v(outn) v(xdut.ph2)
* Steps of up to 20 ns where the waveforms are quiet; every source corner restarts the step small.
tran 2n 67.0u 0 20n
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
set wr_vecnames
set wr_singlescale
wrdata thd_diff.txt vd ph2
.endc
.end
