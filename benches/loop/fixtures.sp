* loop bench fixtures: REF driver and the buffers between the logic and the analog blocks

* REF from a pulse source with real edges, through an inverter pair
.subckt loop_driver VDD VSS IN OUT
xp1 MID IN VDD VDD pfet nf=4 ; 4 fins: sharpens the source edge
xn1 MID IN VSS VSS nfet nf=4 ; as xp1
xp2 OUT MID VDD VDD pfet nf=8 ; 8 fins: drives the refbuf input and its wire
xn2 OUT MID VSS VSS nfet nf=8 ; as xp2
cwmid MID VSS {c_local*wire_scale*c_scale}
.ends loop_driver

* one logic output, as a small cell would drive it
.subckt loop_buffer VDD VSS IN OUT
xp1 MID IN VDD VDD pfet nf=2 ; 2 fins: restores the bridge ramp
xn1 MID IN VSS VSS nfet nf=2 ; as xp1
xp2 OUT MID VDD VDD pfet nf=4 ; 4 fins: a static code line, or STOP into the TDC
xn2 OUT MID VSS VSS nfet nf=4 ; as xp2
cwmid MID VSS {c_local*wire_scale*c_scale}
.ends loop_buffer
