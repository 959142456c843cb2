kaus2d wake bench
* ----------------------------------------------------------------------------------------------
* wake.sp      Whole S/H wake-up from power-down
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d.spice
.include benches/edges.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and enable
* EN rises 5 ns after a CLK rise, so the synchroniser just misses that edge (the slowest wake).
XCLK clk0 0 clock_source vhigh={vddd} start=0.5u
RCLK clk0 clk 100
XEN en0 0 pulse_source vhigh={vddd} rise=10.505u
REN en0 en 100

* references and input
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 2.2)
RVIN vin0 vin 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
Xdut vin vcm vcm outp outn clk en ready avdd dvdd 0 kaus2d

.control
save v(outp) v(outn) v(xdut.xcore.ph2) v(vcm0) v(en) v(ready)
tran 2n 20.6u
let vd = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2
let vcm = v(vcm0)
let ph2 = v(xdut.xcore.ph2)
let en = v(en)
let ready = v(ready)
set wr_vecnames
set wr_singlescale
wrdata wake.txt vd vcmo vcm ph2 en ready
.endc
.end
