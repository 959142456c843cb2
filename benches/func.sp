* func: the whole kaus2d (sequencer included) holds VIN - VCM at 9 levels over full scale.
* EN rises at 0.2 us; READY rises at the CLK fall after release (3.0 us). The levels, in an order that
* alternates sign, are sampled in the periods whose CLK rises at 5.5 .. 13.5 us; VIN changes mid-hold
* (S1p open). Figure: err_pct = worst abs(Vdiff - (VIN - VCM)) / 1.6 V over every hold with READY high
* (benches/post.py func); also vcm_out_mv, the worst output common mode against VCM at those reads.
* Supplies, VCM and VIN rise from 0 in the first 0.1 us, so the operating point at t = 0 is the trivial
* all-off one (the latches' operating point does not converge reliably; doc/design-notes.md).
.include spice/kaus2d.spice
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})
* CLK 1 MHz, 50 %, 2 ns edges, through 100 ohm; EN likewise.
VCLK clk0 0 PULSE(0 {vddd} 0.5u 2n 2n 498n 1u)
RCLK clk0 clk 100
VEN en0 0 PWL(0 0 0.2u 0 0.202u {vddd})
REN en0 en 100
* VCM reference through 100 ohm; VIN through the 1 kohm source.
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 1.5 5.2u 1.5 5.202u 0.7 6.2u 0.7 6.202u 2.1 7.2u 2.1 7.202u 1.1 8.2u 1.1 8.202u 1.7
+ 9.2u 1.7 9.202u 1.5 10.2u 1.5 10.202u 1.3 11.2u 1.3 11.202u 1.9 12.2u 1.9 12.202u 0.9 13.2u 0.9 13.202u 2.3)
RVIN vin0 vin 1k
* Next stage: 2 pF MIM on each output.
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
Xdut vin vcm outp outn clk en ready avdd dvdd 0 kaus2d
.control
save v(outp) v(outn) v(xdut.xcore.ph2) v(vin0) v(vcm0) v(ready)
tran 2n 14.6u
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
