kaus2d power bench
* ----------------------------------------------------------------------------------------------
* power.sp     Whole S/H active and power-down current
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d.spice
.include benches/edges.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd_s 0 PWL(0 0 0.1u {vdd})
VIAVDD avdd_s avdd 0
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and enable
XCLK clk0 0 clock_source vhigh={vddd} start=0.5u
RCLK clk0 clk 100
XEN en0 0 pulse_source vhigh={vddd} rise=0.2u fall=9.3u
REN en0 en 100

* references and input
* VIN stays a DC level because a moving input would push junction current through AVDD and hide
* the power-down leakage.
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 1.9)
RVIN vin0 vin 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
Xdut vin vcm vcm outp outn clk en ready avdd dvdd 0 kaus2d

.control
save i(viavdd) v(xdut.xcore.ph2)
tran 2n 14.3u
let iavdd = i(viavdd)
let ph2 = v(xdut.xcore.ph2)
set wr_vecnames
set wr_singlescale
wrdata power.txt iavdd ph2
.endc
.end
