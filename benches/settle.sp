kaus2d settle bench
* ----------------------------------------------------------------------------------------------
* settle.sp    Core settling in two stretched holds
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d_core.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and controls
* CLKA has one hold of each sign stretched to 5.2 us, from 5.0 and 10.2 us.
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
tran 2n 15.8u
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
set wr_vecnames
set wr_singlescale
wrdata settle.txt vd ph2
.endc
.end
