kaus2d model_core: the core at 16 DC levels, for the model bench
* ----------------------------------------------------------------------------------------------
* model_core.sp    Core held outputs at 16 DC input levels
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

* references and input: the 16 levels
.include benches/levels16.spice

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
Xdut vin vcm vcm outp outn clka pd pre sen avdd dvdd 0 kaus2d_core

.control
save v(outp) v(outn) v(vin0) v(vcm0) v(xdut.ph2)
tran 2n 18.6u
let vd = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
* the levels from the sources: S1p's kick shows on the VIN pin for a few ns after ph1 falls
let vinp = v(vin0)
let vcmp = v(vcm0)
set wr_vecnames
set wr_singlescale
wrdata model_core.txt vd ph2 vinp vcmp
.endc
.end
