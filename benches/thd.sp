kaus2d thd bench
* ----------------------------------------------------------------------------------------------
* thd.sp       Core THD, coherent full-scale sine
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d_core.spice
.include benches/edges.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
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

* references and input
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
* VIN = VCM level (rising from 0 in 0.1 us) plus a sine from 0: the operating point at t = 0 is all-off.
VVDC vin0 vsin PWL(0 0 0.1u 1.5)
VVIN vsin 0 SIN(0 0.8 453.125k 0 0 0)
RVIN vin0 vin 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
Xdut vin vcm vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core

.control
save v(outp) v(outn) v(xdut.ph2)
* Steps of up to 20 ns where the waveforms are quiet; every source corner restarts the step small.
tran 2n 67.0u 0 20n
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
set wr_vecnames
set wr_singlescale
wrdata thd.txt vd ph2
.endc
.end
