kaus2d clk bench
* ----------------------------------------------------------------------------------------------
* clk.sp       Shifter and clock generator into the switches
* ----------------------------------------------------------------------------------------------
.include benches/edges.spice

* supplies
* Supplies, VCM and VIN ramp up from 0 in 0.1 us, so the run starts from the all-off state: a
* cold operating point of the latches failed at ss, -40 C, 3.6 V.
Vavdd avdd 0 PWL(0 0 0.1u {vdd})
Vavsw avsw 0 PWL(0 0 0.1u {vdd})
Vdvdd dvdd 0 PWL(0 0 0.1u {vddd})
Vss vss 0 0

* clock: DVDD-level pulses, rises at 0.5, 1.5, 2.5, 3.5, 4.5 us; the 2 ns edges centred on those times
Xclk1 clks clk1 pulse_source vhigh={vddd} rise=0.499u fall=0.999u
Xclk2 clk1 clk2 pulse_source vhigh={vddd} rise=1.499u fall=1.999u
Xclk3 clk2 clk3 pulse_source vhigh={vddd} rise=2.499u fall=2.999u
Xclk4 clk3 clk4 pulse_source vhigh={vddd} rise=3.499u fall=3.999u
Xclk5 clk4 0 pulse_source vhigh={vddd} rise=4.499u fall=4.999u
Rclk clks clk 100
xinv clkb clk dvdd vss sg13g2_inv_1

* sample enable, AVDD level, static between its edges
Vsen sens 0 PWL(0 0 0.519u 0 0.521u {vdd} 4.519u {vdd} 4.521u 0)
Rsen sens sen 100

* common mode and input through their source impedances
Vvcm vcms 0 PWL(0 0 0.1u 1.5)
Rvcm vcms vcm 100
Vvin vins 0 PWL(0 0 0.1u 1.8)
Rvin vins vin 1k

* shifter and clock generator
XLS clk clkb clkh clkhb avdd vss kaus2d_lsup
XCG clkh sen ph1 ph1b ph1e ph1eb ph2 ph2b avdd vss kaus2d_clkgen

* wires between the blocks, the estimates of spice/kaus2d_core.spice
XWCLKH clkh vss cparasitic C=5f
XW1 ph1 vss cparasitic C=20f
XW2 ph1b vss cparasitic C=20f
XW3 ph1e vss cparasitic C=10f
XW4 ph1eb vss cparasitic C=10f
XW5 ph2 vss cparasitic C=15f
XW6 ph2b vss cparasitic C=15f

* load: switch network and next stage, single-ended: VINN on the VCM pin net
XSW vin vcm vcm gn gp outp outn ph1 ph1b ph1e ph1eb ph2 ph2b avsw vss kaus2d_swnet
XCLP outp vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCLN outn vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
* bench-only DC paths for the nodes that the OTA would hold (no OTA here): 1 Gohm to VCM
Rgp gp vcm 1G
Rgn gn vcm 1G
Rop outp vcm 1G
Ron outn vcm 1G

* load: the CMFB's switches on both phase pairs, released (PRE low); its reference from a source,
* and CMC, which the OTA's sinks would hold, through 1 Gohm
Vvcmref vcmref 0 PWL(0 0 0.1u 0.9)
XCM outp outn vcm vcmref cmc ph1 ph1b ph2 ph2b vss avsw avsw vss kaus2d_cmfb
Rcmc cmc vcmref 1G

.options method=gear reltol=1e-4
.tran 1n 7.5u
.save v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(clk) v(clkh) i(Vavdd)

* timing at AVDD/2 in the third period
.param vh={vdd/2}
* third period: ph1 and ph1e fall after the CLK fall at 3.0 us; ph2 high until after the rise at 3.5 us
.meas tran tph1e_f when v(ph1e)=vh fall=1 td=2.9u
.meas tran tph1_f when v(ph1)=vh fall=1 td=2.9u
.meas tran tph2_r when v(ph2)=vh rise=1 td=2.9u
.meas tran tph2_f when v(ph2)=vh fall=1 td=3.4u
.meas tran tph1_r when v(ph1)=vh rise=1 td=3.4u
.meas tran tph1e_r when v(ph1e)=vh rise=1 td=3.4u
* complements
.meas tran tph1b_r when v(ph1b)=vh rise=1 td=2.9u
.meas tran tph2b_f when v(ph2b)=vh fall=1 td=2.9u
.meas tran tclk_f when v(clk)={vddd/2} fall=1 td=2.9u
.meas tran tclk_r when v(clk)={vddd/2} rise=1 td=2.4u
.meas tran tclkh_f when v(clkh)=vh fall=1 td=2.9u
.meas tran tclkh_r when v(clkh)=vh rise=1 td=2.4u
.meas tran hold_ns param='(tph2_f - tph2_r)*1e9'
.meas tran t_e_ns param='(tph1_f - tph1e_f)*1e9'
.meas tran t_12_ns param='(tph2_r - tph1_f)*1e9'
.meas tran t_21_ns param='(min(tph1_r, tph1e_r) - tph2_f)*1e9'
.meas tran t_e_rise_ns param='(tph1_r - tph1e_r)*1e9'
.meas tran skew1_ns param='(tph1_f - tph1b_r)*1e9'
.meas tran skew2_ns param='(tph2b_f - tph2_r)*1e9'
* shifter: CLKH low time minus CLK low time (what the shifter's skew takes from the hold)
.meas tran lsup_skew_ns param='((tclk_f - tclk_r) - (tclkh_f - tclkh_r))*1e9'
.meas tran lsup_delay_ns param='(tclkh_r - tclk_r)*1e9'
.meas tran delay_clk_ph1_ns param='(tph1_f - tclk_f)*1e9'

* AVDD current of the shifter and clock generator, clocked and stopped
.meas tran iavg avg i(Vavdd) from=1.5u to=4.5u
.meas tran ioff avg i(Vavdd) from=6.5u to=7.5u
.meas tran iavdd_clk_ua param='-iavg*1e6'
.meas tran iavdd_off_na param='-ioff*1e9'
* phases while stopped (must be low, complements high)
.meas tran ph1_off_v max v(ph1) from=6.5u to=7.5u
.meas tran ph2_off_v max v(ph2) from=6.5u to=7.5u
.end
