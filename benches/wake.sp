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
* CLK rises at 0.5 us + k us and falls at 1 us + k us. The first run takes EN 5 ns after the CLK
* fall at 10 us, so the synchroniser waits a whole period for the next fall (the slowest wake).
* The second takes EN 5 ns before that fall (the shortest bias time before release).
.param t_en = 10.005u
XCLK clk0 0 clock_source vhigh={vddd} start=0.5u
RCLK clk0 clk 100
XEN en0 0 pulse_source vhigh={vddd} rise={t_en}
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
* The transient steps at most 10 ns rather than the 2 ns print step, which shortens the run by a
* fifth to a third. Against 2 ns, no figure of a row moved by more than 0.1 % of its margin at tt,
* ss_cold or ff_hot.
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xdut.xcore.ph2) v(vcm0) v(en) v(ready)

* EN just after a CLK fall
tran 2n 20.6u 0 10n
let vd = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2
let vcm = v(vcm0)
let ph2 = v(xdut.xcore.ph2)
let en = v(en)
let ready = v(ready)
wrdata wake_after_fall.txt vd vcmo vcm ph2 en ready

* EN a few ns before the CLK fall
alterparam t_en = 9.995u
reset
save v(outp) v(outn) v(xdut.xcore.ph2) v(vcm0) v(en) v(ready)
tran 2n 20.6u 0 10n
let vd = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2
let vcm = v(vcm0)
let ph2 = v(xdut.xcore.ph2)
let en = v(en)
let ready = v(ready)
wrdata wake_before_fall.txt vd vcmo vcm ph2 en ready
.endc
.end
