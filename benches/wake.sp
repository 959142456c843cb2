* wake: the whole kaus2d after 10 us in power-down; EN rises 5 ns after a CLK rise (10.505 us, the worst
* case: the synchroniser just misses that edge), VIN = VCM + 0.7 V. Figure: t_wake_us = EN rise (its 50 %
* point, 10.506 us) to the first held read from which every held value is within 0.1 % of the last
* (benches/post.py wake); also vcm_wake_mv, the output common mode against VCM at that read (review R4).
* Supplies, VCM and VIN rise from 0 in the first 0.1 us, so the operating point at t = 0 is the trivial
* all-off one (the latches' operating point does not converge reliably; doc/design-notes.md).
.include spice/kaus2d.spice
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})
VCLK clk0 0 PULSE(0 {vddd} 0.5u 2n 2n 498n 1u)
RCLK clk0 clk 100
VEN en0 0 PWL(0 0 10.505u 0 10.507u {vddd})
REN en0 en 100
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 2.2)
RVIN vin0 vin 1k
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xdut vin vcm outp outn clk en ready avdd dvdd 0 kaus2d
.control
save v(outp) v(outn) v(xdut.xcore.ph2) v(vcm0)
tran 2n 20.6u
let vd = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2
let vcm = v(vcm0)
let ph2 = v(xdut.xcore.ph2)
set wr_vecnames
set wr_singlescale
wrdata wake.txt vd vcmo vcm ph2
.endc
.end
