* phase buffer, one lane phase from a complementary ring pair
.include devices.inc

.subckt phasebuf VDD VSS INP INN OUT AUX

* input pair
* The ring swings from 0 to about 0.45 V, so the NMOS is SLVT and wider than the PMOS to put
* the threshold near mid-swing at every corner.
xpa A INP VDD VDD pfet nf=9 ; 9 fins: fewer lower the duty cycle, 9 centres it between ss and ff
xna A INP VSS VSS nfet_slvt nf=40 ; 40 fins: threshold near mid ring swing, 4 mV of offset sigma
xpb B INN VDD VDD pfet nf=9 ; mirror of xpa
xnb B INN VSS VSS nfet_slvt nf=40 ; mirror of xna

* crossing latch
* A and B are held complementary, so both edges of OUT are timed by the crossing of INP and INN.
xpka A B VDD VDD pfet nf=8 ; 8 fins: holds A and B complementary, and the input pair still flips it
xnka A B VSS VSS nfet nf=8 ; as xpka
xpkb B A VDD VDD pfet nf=8 ; mirror of xpka
xnkb B A VSS VSS nfet nf=8 ; mirror of xnka

* drivers
* OUT is taken from the B side through two inverters, so it is in phase with INP. AUX copies
* the OUT chain on the A side so A and B carry equal loads whatever AUX drives.
xpc C B VDD VDD pfet nf=10 ; 10 fins: PMOS a little wider so the heavy OUT edge stays symmetric
xnc C B VSS VSS nfet nf=8 ; 8 fins: drives the OUT driver gates
xpo OUT C VDD VDD pfet nf=16 ; 16 fins: four lane samplers and 17 fF of route in under 15 ps
xno OUT C VSS VSS nfet nf=12 ; 12 fins: balances xpo
xpd D A VDD VDD pfet nf=10 ; mirror of xpc
xnd D A VSS VSS nfet nf=8 ; mirror of xnc
xpx AUX D VDD VDD pfet nf=16 ; mirror of xpo
xnx AUX D VSS VSS nfet nf=12 ; mirror of xno

* wire loads
cwa A VSS {c_local*wire_scale*c_scale}
cwb B VSS {c_local*wire_scale*c_scale}
cwc C VSS {c_local*wire_scale*c_scale}
cwd D VSS {c_local*wire_scale*c_scale}

.ends phasebuf
