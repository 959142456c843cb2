kaus2d func bench
* ----------------------------------------------------------------------------------------------
* func.sp      Whole S/H held output at nine levels
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d.spice
.include benches/edges.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and enable
* CLK edge and start, moved by the copies of the sweep
.param clk_edge=2n clk_start=0.5u
XCLK clk0 0 clock_source vhigh={vddd} start={clk_start} edge={clk_edge}
RCLK clk0 clk 100
XEN en0 0 pulse_source vhigh={vddd} rise=0.2u
REN en0 en 100

* references and input
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
* VIN steps mid-hold, while S1p is open
VVIN vin0 0 PWL(0 0 0.1u 1.5 5.2u 1.5 5.202u 0.7 6.2u 0.7 6.202u 2.1 7.2u 2.1 7.202u 1.1 8.2u 1.1 8.202u 1.7
+ 9.2u 1.7 9.202u 1.5 10.2u 1.5 10.202u 1.3 11.2u 1.3 11.202u 1.9 12.2u 1.9 12.202u 0.9 13.2u 0.9 13.202u 2.3)
RVIN vin0 vin 1k

* next stage
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* device under test, single-ended: VINN on the VCM pin net
Xdut vin vcm vcm outp outn clk en ready avdd dvdd 0 kaus2d

.control
save v(outp) v(outn) v(xdut.xcore.ph2) v(vin0) v(vcm0) v(ready)
* Steps of up to 20 ns where the waveforms are quiet; every source corner restarts the step small.
tran 2n 14.6u 0 20n
let vd = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2
let ph2 = v(xdut.xcore.ph2)
let vin = v(vin0)
let vcm = v(vcm0)
let ready = v(ready)
set wr_vecnames
set wr_singlescale
wrdata func.txt vd vcmo ph2 vin vcm ready
.endc
.end
