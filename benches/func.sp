kaus2d func bench
* ----------------------------------------------------------------------------------------------
* func.sp      Whole S/H held output at nine levels
* ----------------------------------------------------------------------------------------------
.include spice/kaus2d.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches does not converge reliably.
VAVDD avdd 0 PWL(0 0 0.1u {vdd})
VDVDD dvdd 0 PWL(0 0 0.1u {vddd})

* clock and enable
* CLK edge and start, moved by the copies of the sweep
.param clk_edge=2n clk_start=0.5u
* CLK is a 1 MHz trapezoid with a corner at every eighth of each edge, and EN rises the same way.
* ngspice ends a time step at every source corner, so its step can't grow along the quiet ramp
* to several hundred ps just as the ramp crosses the sequencer's input threshold. Such a step
* could send the Newton iteration of the kit's PSP models (no voltage limiting) to overflow.
VCLK clk0 0 PWL(0 0 {clk_start} 0
+ {clk_start+clk_edge*1/8} {vddd*1/8} {clk_start+clk_edge*2/8} {vddd*2/8}
+ {clk_start+clk_edge*3/8} {vddd*3/8} {clk_start+clk_edge*4/8} {vddd*4/8}
+ {clk_start+clk_edge*5/8} {vddd*5/8} {clk_start+clk_edge*6/8} {vddd*6/8}
+ {clk_start+clk_edge*7/8} {vddd*7/8} {clk_start+clk_edge*8/8} {vddd*8/8}
+ {clk_start+0.5u} {vddd}
+ {clk_start+0.5u+clk_edge*1/8} {vddd*7/8} {clk_start+0.5u+clk_edge*2/8} {vddd*6/8}
+ {clk_start+0.5u+clk_edge*3/8} {vddd*5/8} {clk_start+0.5u+clk_edge*4/8} {vddd*4/8}
+ {clk_start+0.5u+clk_edge*5/8} {vddd*3/8} {clk_start+0.5u+clk_edge*6/8} {vddd*2/8}
+ {clk_start+0.5u+clk_edge*7/8} {vddd*1/8} {clk_start+0.5u+clk_edge*8/8} {vddd*0/8}
+ {clk_start+1u} 0) r={clk_start}
RCLK clk0 clk 100
VEN en0 0 PWL(0 0 0.2u 0
+ {0.2u+1*0.25n} {vddd*1/8} {0.2u+2*0.25n} {vddd*2/8}
+ {0.2u+3*0.25n} {vddd*3/8} {0.2u+4*0.25n} {vddd*4/8}
+ {0.2u+5*0.25n} {vddd*5/8} {0.2u+6*0.25n} {vddd*6/8}
+ {0.2u+7*0.25n} {vddd*7/8} {0.2u+8*0.25n} {vddd*8/8})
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
