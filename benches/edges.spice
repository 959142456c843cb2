* ----------------------------------------------------------------------------------------------
* edges.spice  Clock and pulse sources with corners along each edge
* ----------------------------------------------------------------------------------------------
* Each edge carries a PWL corner at every eighth of its rise or fall. ngspice ends a time step at
* every source corner, so its step can't grow along a quiet ramp to several hundred ps just as the
* ramp crosses a logic threshold. Such a step can send the Newton iteration of the kit's PSP models,
* which have no voltage limiting, to overflow ("Timestep too small").

* 1 MHz, 50 % clock from 0 to vhigh, first rise at start
.subckt clock_source p n vhigh=1.2 start=0.5u edge=2n
V1 p n PWL(0 0 {start} 0
+ {start+edge*1/8} {vhigh*1/8} {start+edge*2/8} {vhigh*2/8} {start+edge*3/8} {vhigh*3/8}
+ {start+edge*4/8} {vhigh*4/8} {start+edge*5/8} {vhigh*5/8} {start+edge*6/8} {vhigh*6/8}
+ {start+edge*7/8} {vhigh*7/8} {start+edge} {vhigh}
+ {start+0.5u} {vhigh}
+ {start+0.5u+edge*1/8} {vhigh*7/8} {start+0.5u+edge*2/8} {vhigh*6/8} {start+0.5u+edge*3/8} {vhigh*5/8}
+ {start+0.5u+edge*4/8} {vhigh*4/8} {start+0.5u+edge*5/8} {vhigh*3/8} {start+0.5u+edge*6/8} {vhigh*2/8}
+ {start+0.5u+edge*7/8} {vhigh*1/8} {start+0.5u+edge} 0
+ {start+1u} 0) r={start}
.ends clock_source

* one pulse from 0 to vhigh, rising at rise and falling at fall (later than the run for a step)
.subckt pulse_source p n vhigh=1.2 rise=0.2u fall=1 edge=2n
V1 p n PWL(0 0 {rise} 0
+ {rise+edge*1/8} {vhigh*1/8} {rise+edge*2/8} {vhigh*2/8} {rise+edge*3/8} {vhigh*3/8}
+ {rise+edge*4/8} {vhigh*4/8} {rise+edge*5/8} {vhigh*5/8} {rise+edge*6/8} {vhigh*6/8}
+ {rise+edge*7/8} {vhigh*7/8} {rise+edge} {vhigh}
+ {fall} {vhigh}
+ {fall+edge*1/8} {vhigh*7/8} {fall+edge*2/8} {vhigh*6/8} {fall+edge*3/8} {vhigh*5/8}
+ {fall+edge*4/8} {vhigh*4/8} {fall+edge*5/8} {vhigh*3/8} {fall+edge*6/8} {vhigh*2/8}
+ {fall+edge*7/8} {vhigh*1/8} {fall+edge} 0)
.ends pulse_source
