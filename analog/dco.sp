* current-starved four-stage differential ring with capacitor bands and a fine current DAC
.include devices.inc

.subckt dco_inv VDD VSS A Y
xp Y A VDD VDD pfet nf=1 ; 1 fin: static code decode
xn Y A VSS VSS nfet nf=1 ; 1 fin: static code decode
.ends dco_inv

* one pseudo-differential stage on the starved rail VR
* SLVT devices keep VR low enough that the starving device and the DAC stay in saturation at
* the slow corner. The keepers are half the stage because at a third the ring has a stable
* latched state (R0 and R4 both high) that it never leaves. Every device is one 20 nm gate,
* because a two-high stack tops out near 4.2 GHz at ss.
.subckt dco_stage VR VSS A B YA YB
xpa YA A VR VR pfet_slvt nf=336 ; 336 fins: about 4 mA of ring current with VR near 0.4 V
xna YA A VSS VSS nfet_slvt nf=336 ; as xpa
xpb YB B VR VR pfet_slvt nf=336 ; as xpa
xnb YB B VSS VSS nfet_slvt nf=336 ; as xpa
xpka YA YB VR VR pfet_slvt nf=168 ; keeper at half the stage, see above
xnka YA YB VSS VSS nfet_slvt nf=168 ; as xpka
xpkb YB YA VR VR pfet_slvt nf=168 ; as xpka
xnkb YB YA VSS VSS nfet_slvt nf=168 ; as xpka
.ends dco_stage

* binary band capacitors on one ring node, each connected while its BAND bit is low
* cfix sets the top band, and with it the largest relative band step that the DAC must bridge.
* The switches are SLVT. An RVT switch conducts far less near the top of the swing, so its
* capacitor's mean level crept for a nanosecond after the ring started.
.subckt dco_bands N VSS BB4 BB3 BB2 BB1 BB0
xs0 C0 BB0 N VSS nfet_slvt nf=7 ; 7 fins: half of xs1, so bit 0 weighs half of bit 1
xs1 C1 BB1 N VSS nfet_slvt nf=14 ; 14 fins: on-resistance times its capacitor is a few ps
xs2 C2 BB2 N VSS nfet_slvt nf=28 ; half of binary, so the off switches load the ring less
xs3 C3 BB3 N VSS nfet_slvt nf=56 ; as xs2
xs4 C4 BB4 N VSS nfet_slvt nf=112 ; as xs2
cfix N VSS {73e-15*c_scale}
cb0 C0 VSS {1*6.0e-15*c_scale}
cb1 C1 VSS {2*6.0e-15*c_scale}
cb2 C2 VSS {4*6.0e-15*c_scale}
cb3 C3 VSS {8*6.0e-15*c_scale}
cb4 C4 VSS {16*6.0e-15*c_scale}
* Bleeders give each capacitor a DC level while its switch is off, which the operating point needs.
rl0 C0 VSS {100e6*r_scale}
rl1 C1 VSS {100e6*r_scale}
rl2 C2 VSS {100e6*r_scale}
rl3 C3 VSS {100e6*r_scale}
rl4 C4 VSS {100e6*r_scale}
cw0 C0 VSS {c_local*wire_scale*c_scale}
cw1 C1 VSS {c_local*wire_scale*c_scale}
cw2 C2 VSS {c_local*wire_scale*c_scale}
cw3 C3 VSS {c_local*wire_scale*c_scale}
cw4 C4 VSS {c_local*wire_scale*c_scale}
.ends dco_bands

.subckt dco VDD VSS IB BYPASS BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ R0 R1 R2 R3 R4 R5 R6 R7

* bias input and starving gate
* The input diode, the starving device and the DAC's copy each sit on a source resistor with
* the same drop (about 0.1 V at tt), so they mirror by their resistors and fins. The resistor
* lowers the transconductance per current by about four, which cuts the threshold offsets, the
* devices' own noise and the noise on VB that reaches the ring.
rdegin VDD IS {3e3*r_scale} ; 3 kOhm: 0.15 V at 50 uA
xdiode IT IB IS VDD pfet_slvt nf=24 ; 24 fins each, two high
xdiode2 IB IB IT VDD pfet_slvt nf=24 ; as xdiode
* 1 MOhm and 30 pF put the filter corner near 5 kHz at tt. The resistor's thermal noise
* reaches the ring through xstarve, and above the corner it falls with R times C squared.
rstarve IB VB {1e6*r_scale}
cstarve VB VDD {30e-12*c_scale}
xbpn IB BYPASS VB VSS nfet nf=32 ; 32 fins with its pfet: settles 30 pF well within the bias wait
xbpp IB BYPASSB VB VDD pfet nf=32 ; as xbpn
rdeg VDD SS {43*r_scale} ; 43 Ohm: 0.15 V at 3.5 mA, 1/70 of rdegin
xstarve2 ST VB SS VDD pfet_slvt nf=1680 ; 1680 fins each, two high: 70 times the input diode
xstarve VR VB ST VDD pfet_slvt nf=1680 ; as xstarve2

* DAC gate, mirrored down to a low current density
rdegcopy VDD CS {12e3*r_scale} ; 12 kOhm: 1/4 of the diode's current
xcopy2 CT VB CS VDD pfet_slvt nf=6 ; 1/4 of the diode's fins, two high
xcopy NCOPY VB CT VDD pfet_slvt nf=6 ; as xcopy2
xncopy2 NCT NCOPY VSS VSS nfet nf=8 ; 8 fins, two high
xncopy NCOPY NCOPY NCT VSS nfet nf=8 ; as xncopy2
xnfeed2 NFT NCOPY VSS VSS nfet nf=8 ; 8 fins, two high: feeds the DAC diode with the current of xncopy
xnfeed VDAC NCOPY NFT VSS nfet nf=8 ; as xnfeed2
xdacdiode VDAC VDAC VDD VDD pfet nf=5 ; 5 fins, single like the DAC cells: sets the DAC unit current
* The DAC branch runs at a few microamps, so its capacitor stays small enough to settle within
* the bias wait. Its resistor's noise reaches the ring through the DAC cells only.
rdac VDAC VD {2e6*r_scale}
cdac VD VDD {6e-12*c_scale}
xbdn VDAC BYPASS VD VSS nfet nf=8 ; 8 fins with its pfet: settles 6 pF within the bias wait
xbdp VDAC BYPASSB VD VDD pfet nf=8 ; as xbdn

* filter bypass
* While BYPASS is high both filter resistors are shorted, so the gates follow the bias within
* tens of nanoseconds during the bias wait and band search.
xbypass VDD VSS BYPASS BYPASSB dco_inv

* fine DAC, one binary current cell per FINE bit
* Each cell's switch is a PMOS on its source, driven by the inverted bit, so a set bit adds
* current. On the source the switch has the full supply as overdrive and costs little headroom.
* Every switch has as many fins as its cell, so each cell sees the same drop per fin and the
* weights stay binary: with quarter-size switches the cells run near weak inversion and lost
* up to half their current to the drop, and bit 1 gave 1.4 times bit 0 instead of 2. The cells
* are single devices, because as two-high stacks their middle nodes float while the switches
* are open, and Newton found no operating point at ff.
xfi0 VDD VSS FINE0 FB0 dco_inv
xfi1 VDD VSS FINE1 FB1 dco_inv
xfi2 VDD VSS FINE2 FB2 dco_inv
xfi3 VDD VSS FINE3 FB3 dco_inv
xfi4 VDD VSS FINE4 FB4 dco_inv
xfi5 VDD VSS FINE5 FB5 dco_inv
xfi6 VDD VSS FINE6 FB6 dco_inv
xfi7 VDD VSS FINE7 FB7 dco_inv
xfc0 VR VD S0 VDD pfet nf=1 ; 1 fin: one code
xfs0 S0 FB0 VDD VDD pfet nf=1 ; 1 fin: one switch fin a cell fin
xfc1 VR VD S1 VDD pfet nf=2 ; binary
xfs1 S1 FB1 VDD VDD pfet nf=2 ; as many fins as its cell, as xfs0
xfc2 VR VD S2 VDD pfet nf=4 ; binary
xfs2 S2 FB2 VDD VDD pfet nf=4 ; as many fins as its cell, as xfs0
xfc3 VR VD S3 VDD pfet nf=8 ; binary
xfs3 S3 FB3 VDD VDD pfet nf=8 ; as many fins as its cell, as xfs0
xfc4 VR VD S4 VDD pfet nf=16 ; binary
xfs4 S4 FB4 VDD VDD pfet nf=16 ; as many fins as its cell, as xfs0
xfc5 VR VD S5 VDD pfet nf=32 ; binary
xfs5 S5 FB5 VDD VDD pfet nf=32 ; as many fins as its cell, as xfs0
xfc6 VR VD S6 VDD pfet nf=64 ; binary
xfs6 S6 FB6 VDD VDD pfet nf=64 ; as many fins as its cell, as xfs0
xfc7 VR VD S7 VDD pfet nf=128 ; binary
xfs7 S7 FB7 VDD VDD pfet nf=128 ; as many fins as its cell, as xfs0

* band decode
xbi0 VDD VSS BAND0 BB0 dco_inv
xbi1 VDD VSS BAND1 BB1 dco_inv
xbi2 VDD VSS BAND2 BB2 dco_inv
xbi3 VDD VSS BAND3 BB3 dco_inv
xbi4 VDD VSS BAND4 BB4 dco_inv

* ring
* Stage k drives Rk and Rk+4 from R(k+3) and R(k+7), so each node lags the one before by 45 degrees.
xst0 VR VSS R3 R7 R0 R4 dco_stage
xst1 VR VSS R4 R0 R1 R5 dco_stage
xst2 VR VSS R5 R1 R2 R6 dco_stage
xst3 VR VSS R6 R2 R3 R7 dco_stage
cvr VR VSS {100e-15*c_scale}

* band capacitors
xbc0 R0 VSS BB4 BB3 BB2 BB1 BB0 dco_bands
xbc1 R1 VSS BB4 BB3 BB2 BB1 BB0 dco_bands
xbc2 R2 VSS BB4 BB3 BB2 BB1 BB0 dco_bands
xbc3 R3 VSS BB4 BB3 BB2 BB1 BB0 dco_bands
xbc4 R4 VSS BB4 BB3 BB2 BB1 BB0 dco_bands
xbc5 R5 VSS BB4 BB3 BB2 BB1 BB0 dco_bands
xbc6 R6 VSS BB4 BB3 BB2 BB1 BB0 dco_bands
xbc7 R7 VSS BB4 BB3 BB2 BB1 BB0 dco_bands

* wire loads
cwvb VB VSS {c_local*wire_scale*c_scale}
cwis IS VSS {c_local*wire_scale*c_scale}
cwss SS VSS {c_local*wire_scale*c_scale}
cwcs CS VSS {c_local*wire_scale*c_scale}
cwvr VR VSS {c_local*wire_scale*c_scale}
cwncopy NCOPY VSS {c_local*wire_scale*c_scale}
cwvdac VDAC VSS {c_local*wire_scale*c_scale}
cwvd VD VSS {c_local*wire_scale*c_scale}
cwbypassb BYPASSB VSS {c_local*wire_scale*c_scale}
cws0 S0 VSS {c_local*wire_scale*c_scale}
cws1 S1 VSS {c_local*wire_scale*c_scale}
cws2 S2 VSS {c_local*wire_scale*c_scale}
cws3 S3 VSS {c_local*wire_scale*c_scale}
cws4 S4 VSS {c_local*wire_scale*c_scale}
cws5 S5 VSS {c_local*wire_scale*c_scale}
cws6 S6 VSS {c_local*wire_scale*c_scale}
cws7 S7 VSS {c_local*wire_scale*c_scale}
cwfb0 FB0 VSS {c_local*wire_scale*c_scale}
cwfb1 FB1 VSS {c_local*wire_scale*c_scale}
cwfb2 FB2 VSS {c_local*wire_scale*c_scale}
cwfb3 FB3 VSS {c_local*wire_scale*c_scale}
cwfb4 FB4 VSS {c_local*wire_scale*c_scale}
cwfb5 FB5 VSS {c_local*wire_scale*c_scale}
cwfb6 FB6 VSS {c_local*wire_scale*c_scale}
cwfb7 FB7 VSS {c_local*wire_scale*c_scale}
cwbb0 BB0 VSS {c_local*wire_scale*c_scale}
cwbb1 BB1 VSS {c_local*wire_scale*c_scale}
cwbb2 BB2 VSS {c_local*wire_scale*c_scale}
cwbb3 BB3 VSS {c_local*wire_scale*c_scale}
cwbb4 BB4 VSS {c_local*wire_scale*c_scale}

.ends dco
