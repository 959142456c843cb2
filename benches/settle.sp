kaus2d settle bench
* ----------------------------------------------------------------------------------------------
* settle.sp    Core settling in two stretched holds
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d_core.spice
.include benches/edges.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and controls
* CLKA has one hold of each sign stretched to 5.2 us, from 5.0 and 10.2 us.
XCLKA1 clka0 clka1 pulse_source vhigh={vddd} rise=1.5u fall=2.0u
XCLKA2 clka1 clka2 pulse_source vhigh={vddd} rise=2.5u fall=3.0u
XCLKA3 clka2 clka3 pulse_source vhigh={vddd} rise=3.5u fall=4.0u
XCLKA4 clka3 clka4 pulse_source vhigh={vddd} rise=4.5u fall=5.0u
XCLKA5 clka4 0 pulse_source vhigh={vddd} rise=10.2u fall=10.7u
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
VVIN vin0 0 PWL(0 0 0.1u 0.7 2.2u 0.7 2.202u 2.3 3.2u 2.3 3.202u 0.7 4.2u 0.7 4.202u 2.3 5.2u 2.3 5.202u 0.7)
RVIN vin0 vin 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
Xdut vin vcm vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core

.control
save v(outp) v(outn) v(xdut.ph2)
* Steps of up to 20 ns where the waveforms are quiet; every source corner restarts the step small.
tran 2n 15.8u 0 20n
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
set wr_vecnames
set wr_singlescale
wrdata settle.txt vd ph2
.endc
.end
