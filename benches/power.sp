* power: the whole kaus2d, sampling at 1 MS/s after wake-up, then EN low. The AVDD current is read through
* a 0 V source. Figures (benches/post.py power): iavdd_ua = mean over the last 4 clock periods before EN
* falls at 9.3 us; ipd_ua = mean over the last 2 us of power-down (12.3 - 14.3 us). CLK keeps running in
* power-down, as it does in the chip (review finding R8). VIN is a DC level (VCM + 0.4 V): a moving input
* would push its junctions' displacement current through AVDD and hide the power-down leakage.
* Supplies, VCM and VIN rise from 0 in the first 0.1 us, so the operating point at t = 0 is the trivial
* all-off one (the latches' operating point does not converge reliably; doc/design-notes.md).
.include spice/kaus2d.spice
VAVDD avdd_s 0 PWL(0 0 0.1u {vdd})
VIAVDD avdd_s avdd 0
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})
VCLK clk0 0 PULSE(0 {vddd} 0.5u 2n 2n 498n 1u)
RCLK clk0 clk 100
VEN en0 0 PWL(0 0 0.2u 0 0.202u {vddd} 9.3u {vddd} 9.302u 0)
REN en0 en 100
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 1.9)
RVIN vin0 vin 1k
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xdut vin vcm outp outn clk en ready avdd dvdd 0 kaus2d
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
