* powerup: the whole kaus2d from a supply ramp, under the datasheet's rule that EN stays low until AVDD
* and DVDD are in range (second review, case 2R1). DVDD is up; AVDD ramps from 0 to {vdd} in 10 us
* (0 - 10 us) with EN low; EN rises at 10.505 us, 5 ns after a CLK rise, soon after AVDD is final.
* VIN = VCM + 0.7 V. Figure (benches/post.py powerup): first_ready_err_pct = abs(first hold with READY
* high - last hold) / abs(last hold) x 100; the project holds it to 0.1 %.
.include spice/kaus2d.spice
VAVDD avdd 0 PWL(0 0 10u {vdd})
VDVDD dvdd 0 {vddd}
VCLK clk0 0 PULSE(0 {vddd} 0.5u 2n 2n 498n 1u)
RCLK clk0 clk 100
VEN en0 0 PWL(0 0 10.505u 0 10.507u {vddd})
REN en0 en 100
VVCM vcm0 0 1.5
RVCM vcm0 vcm 100
VVIN vin0 0 2.2
RVIN vin0 vin 1k
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xdut vin vcm outp outn clk en ready avdd dvdd 0 kaus2d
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
