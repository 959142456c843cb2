* kaus2d: single-ended to differential sample-and-hold, the front end of a 10-bit housekeeping ADC.
* The wake-up sequencer kaus2d_seq (sg13g2_stdcell on DVDD, the routed netlist of the OpenROAD flow
* that `make flow` writes to build/flow/kaus2d_seq.spice) drives the analog core's controls.
* VINN is the negative input: for single-ended use it is tied to the VCM pin's net outside the IP.
.include spice/kaus2d_core.spice
.include build/flow/kaus2d_seq.spice

.subckt kaus2d VIN VINN VCM OUTP OUTN CLK EN READY AVDD DVDD VSS
Xseq CLK EN CLKA PD PRE SEN READY DVDD VSS kaus2d_seq
Xcore VIN VINN VCM OUTP OUTN CLKA PD PRE SEN AVDD DVDD VSS kaus2d_core
* Estimated wire load of the CLK line from the pin to the sequencer's flip-flops (about 150 um of
* Metal2). Without it the func run at 3.6 V, -40 C stopped at a CLK edge; with it, two other sweep
* points still do (doc/sweep.md), so it is a load estimate, not a cure.
Xw0 CLK VSS cparasitic C=15f
* EN is wired the same way (gates alone behind the pin), so it gets the same estimate.
Xw1 EN VSS cparasitic C=15f
.ends kaus2d
