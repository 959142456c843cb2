kaus2d powerup bench
* ----------------------------------------------------------------------------------------------
* powerup.sp   Whole S/H from an AVDD ramp
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d.spice
.include benches/edges.spice

* supplies: AVDD ramps in 10 us with EN low
VAVDD avdd 0 PWL(0 0 10u {vdd})
VDVDD dvdd 0 {vddd}

* clock and enable
XCLK clk0 0 clock_source vhigh={vddd} start=0.5u
RCLK clk0 clk 100
XEN en0 0 pulse_source vhigh={vddd} rise=10.505u
REN en0 en 100

* references and input
VVCM vcm0 0 1.5
RVCM vcm0 vcm 100
VVIN vin0 0 2.2
RVIN vin0 vin 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
Xdut vin vcm vcm outp outn clk en ready avdd dvdd 0 kaus2d

.control
save v(outp) v(outn) v(xdut.xcore.ph2) v(ready)
tran 2n 18.6u
let vd = v(outp) - v(outn)
let ph2 = v(xdut.xcore.ph2)
let ready = v(ready)
set wr_vecnames
set wr_singlescale
wrdata powerup.txt vd ph2 ready
.endc
.end
