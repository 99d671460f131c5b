* Retiming flop, TSPC, aligns the divider output to a DCO edge
.include devices.inc

.subckt retimer VDD VSS D CK Q

* D is inverted first, so the flop output is low between divider pulses and never has to
* hold high across a clock edge, where a TSPC output can dip.
XDn DB D VSS VSS nfet nf=1 ; 1 fin: light load on the divider output
XDp DB D VDD VDD pfet nf=1 ; 1 fin: light load on the divider output

* TSPC flop
XP1 N1 DB VDD VDD pfet nf=2 ; 2 fins: charges X within half a 4.9 GHz period at ss
XP2 X CK N1 VDD pfet nf=2 ; 2 fins: in series with XP1, same width
XN1 X DB VSS VSS nfet nf=1 ; 1 fin: X has the whole clock-high phase to fall
XP3 Y CK VDD VDD pfet nf=1 ; 1 fin: precharges Y during the clock-low phase
XN2 Y X N2 VSS nfet nf=2 ; 2 fins: fast evaluation sets the clock-to-Q delay
XN3 N2 CK VSS VSS nfet nf=2 ; 2 fins: in series with XN2, same width
XP4 QI Y VDD VDD pfet nf=2 ; 2 fins: sets the clock-to-Q delay into the buffer
XN4 QI Y N3 VSS nfet nf=1 ; 1 fin: the falling output is not timed
XN5 N3 CK VSS VSS nfet nf=1 ; 1 fin: in series with XN4, same width

* output buffer for STOP
XB1n QB QI VSS VSS nfet nf=2 ; 2 fins: fan-out of about two into the last stage
XB1p QB QI VDD VDD pfet nf=2 ; 2 fins: fan-out of about two into the last stage
XB2n Q QB VSS VSS nfet nf=4 ; 4 fins: drives the TDC input and its wire
XB2p Q QB VDD VDD pfet nf=4 ; 4 fins: drives the TDC input and its wire

CDB DB VSS {c_local*wire_scale*c_scale}
CN1 N1 VSS {c_local*wire_scale*c_scale}
CX X VSS {c_local*wire_scale*c_scale}
CY Y VSS {c_local*wire_scale*c_scale}
CN2 N2 VSS {c_local*wire_scale*c_scale}
CN3 N3 VSS {c_local*wire_scale*c_scale}
CQI QI VSS {c_local*wire_scale*c_scale}
CQB QB VSS {c_local*wire_scale*c_scale}
.ends retimer
