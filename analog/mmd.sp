* Multi-modulus divider, N = 16 + P, four TSPC 2/3 cells in a Vaucher chain
.include devices.inc

* Positive-edge TSPC flop with an inverting output (QB is D sampled and inverted).
* QB is dynamic while CK is low, and it can dip at a rising edge when it should stay high,
* so every flop here is wired so that its output never holds high across an edge.
.subckt mmd_tspc VDD VSS D CK QB
XP1 N1 D VDD VDD pfet nf=2 ; 2 fins: charges X within half a 4.9 GHz period at ss
XP2 X CK N1 VDD pfet nf=2 ; 2 fins: in series with XP1, same width
XN1 X D VSS VSS nfet nf=1 ; 1 fin: X has the whole clock-high phase to fall
XP3 Y CK VDD VDD pfet nf=1 ; 1 fin: precharges Y during the clock-low phase
XN2 Y X N2 VSS nfet nf=2 ; 2 fins: Y must fall well before QB starts to dip
XN3 N2 CK VSS VSS nfet nf=2 ; 2 fins: in series with XN2, same width
XP4 QB Y VDD VDD pfet nf=2 ; 2 fins: drives the cell logic and the next clock buffer
XN4 QB Y N3 VSS nfet nf=1 ; 1 fin: weak pull-down keeps the edge dip small
XN5 N3 CK VSS VSS nfet nf=1 ; 1 fin: in series with XN4, same width
CN1 N1 VSS {c_local*wire_scale*c_scale}
CX X VSS {c_local*wire_scale*c_scale}
CY Y VSS {c_local*wire_scale*c_scale}
CN2 N2 VSS {c_local*wire_scale*c_scale}
CN3 N3 VSS {c_local*wire_scale*c_scale}
.ends mmd_tspc

.subckt mmd_inv VDD VSS A Y fins=1
XN Y A VSS VSS nfet nf={fins} ; sized by load
XP Y A VDD VDD pfet nf={fins} ; sized by load
.ends mmd_inv

.subckt mmd_nand2 VDD VSS A B Y
XNA Y A N1 VSS nfet nf=2 ; 2 fins: two in series, matches the 1-fin pull-up
XNB N1 B VSS VSS nfet nf=2 ; 2 fins: two in series, matches the 1-fin pull-up
XPA Y A VDD VDD pfet nf=1 ; 1 fin: drives one flop input
XPB Y B VDD VDD pfet nf=1 ; 1 fin: drives one flop input
CN1 N1 VSS {c_local*wire_scale*c_scale}
.ends mmd_nand2

.subckt mmd_nand3 VDD VSS A B C Y
XNA Y A N1 VSS nfet nf=2 ; 2 fins: three in series, settles well within a period
XNB N1 B N2 VSS nfet nf=2 ; 2 fins: three in series, settles well within a period
XNC N2 C VSS VSS nfet nf=2 ; 2 fins: three in series, settles well within a period
XPA Y A VDD VDD pfet nf=1 ; 1 fin: drives one NAND input
XPB Y B VDD VDD pfet nf=1 ; 1 fin: drives one NAND input
XPC Y C VDD VDD pfet nf=1 ; 1 fin: drives one NAND input
CN1 N1 VSS {c_local*wire_scale*c_scale}
CN2 N2 VSS {c_local*wire_scale*c_scale}
.ends mmd_nand3

* Static master-slave flop for the P register. It holds its bit for a whole reference
* cycle, which a dynamic flop can't do at 125 C.
.subckt mmd_dff VDD VSS D CK Q
XCB VDD VSS CK CKB mmd_inv fins=1
XCI VDD VSS CKB CKI mmd_inv fins=1
XTMn D CKB M VSS nfet nf=1 ; 1 fin: master input, open while CK is low, P has nanoseconds to settle
XTMp D CKI M VDD pfet nf=1 ; 1 fin: master input, open while CK is low
XIM VDD VSS M MB mmd_inv fins=1
XIMF VDD VSS MB MF mmd_inv fins=1
XTMFn MF CKI M VSS nfet nf=1 ; 1 fin: master keeper, closed while CK is high
XTMFp MF CKB M VDD pfet nf=1 ; 1 fin: master keeper, closed while CK is high
XTSn MB CKI S VSS nfet nf=1 ; 1 fin: slave input, open while CK is high
XTSp MB CKB S VDD pfet nf=1 ; 1 fin: slave input, open while CK is high
XIS VDD VSS S Q mmd_inv fins=1
XISF VDD VSS Q SF mmd_inv fins=1
XTSFn SF CKB S VSS nfet nf=1 ; 1 fin: slave keeper, closed while CK is low
XTSFp SF CKI S VDD pfet nf=1 ; 1 fin: slave keeper, closed while CK is low
CCKB CKB VSS {c_local*wire_scale*c_scale}
CCKI CKI VSS {c_local*wire_scale*c_scale}
CM M VSS {c_local*wire_scale*c_scale}
CMB MB VSS {c_local*wire_scale*c_scale}
CMF MF VSS {c_local*wire_scale*c_scale}
CS S VSS {c_local*wire_scale*c_scale}
CSF SF VSS {c_local*wire_scale*c_scale}
.ends mmd_dff

* 2/3 cell. Q1 toggles and is the next cell's clock. With MI and P both high, the state
* Q1 Q2 = 10 goes to 11 instead of 01, which swallows one input period. MO is high for one
* input period, once per division, and enables the cell before this one.
.subckt mmd_cell VDD VSS CI CO MI MO P
XF1 VDD VSS D1 CI Q1B mmd_tspc
XQ1 VDD VSS Q1B CO mmd_inv fins=2
XSW VDD VSS MI P Q2B A mmd_nand3
XD1 VDD VSS CO A D1 mmd_nand2
XF2 VDD VSS CO CI Q2B mmd_tspc
XDM VDD VSS MI Q1B DM mmd_nand2
XFM VDD VSS DM CI MO mmd_tspc
CQ1B Q1B VSS {c_local*wire_scale*c_scale}
CQ2B Q2B VSS {c_local*wire_scale*c_scale}
CA A VSS {c_local*wire_scale*c_scale}
CD1 D1 VSS {c_local*wire_scale*c_scale}
CDM DM VSS {c_local*wire_scale*c_scale}
.ends mmd_cell

* Last cell, whose program bit is always 0, so it only toggles and marks its cycle
.subckt mmd_lastcell VDD VSS CI MO
XF1 VDD VSS Q1B CI Q1B mmd_tspc
XQ1 VDD VSS Q1B Q1 mmd_inv fins=1
XFM VDD VSS Q1 CI MO mmd_tspc
CQ1B Q1B VSS {c_local*wire_scale*c_scale}
CQ1 Q1 VSS {c_local*wire_scale*c_scale}
.ends mmd_lastcell

.subckt mmd VDD VSS CK P2 P1 P0 OUT

* clock buffer
XCK1 VDD VSS CK CKB mmd_inv fins=2
XCK2 VDD VSS CKB C0 mmd_inv fins=4

* Vaucher chain, cell 0 first
XC0 VDD VSS C0 C1 M1 M0 R0 mmd_cell
XC1 VDD VSS C1 C2 M2 M1 R1 mmd_cell
XC2 VDD VSS C2 C3 M3 M2 R2 mmd_cell
XC3 VDD VSS C3 M3 mmd_lastcell

* output buffer
XO1 VDD VSS M0 OB mmd_inv fins=2
XO2 VDD VSS OB OUT mmd_inv fins=4

* The P register loads on the rising output edge, so P holds for the whole next division
* while the cells read it, the last bit as early as 14 input periods ahead of the output.
XR2 VDD VSS P2 OUT R2 mmd_dff
XR1 VDD VSS P1 OUT R1 mmd_dff
XR0 VDD VSS P0 OUT R0 mmd_dff

CCKB CKB VSS {c_local*wire_scale*c_scale}
CC0 C0 VSS {c_local*wire_scale*c_scale}
CC1 C1 VSS {c_local*wire_scale*c_scale}
CC2 C2 VSS {c_local*wire_scale*c_scale}
CC3 C3 VSS {c_local*wire_scale*c_scale}
CM0 M0 VSS {c_local*wire_scale*c_scale}
CM1 M1 VSS {c_local*wire_scale*c_scale}
CM2 M2 VSS {c_local*wire_scale*c_scale}
CM3 M3 VSS {c_local*wire_scale*c_scale}
COB OB VSS {c_local*wire_scale*c_scale}
CR2 R2 VSS {c_local*wire_scale*c_scale}
CR1 R1 VSS {c_local*wire_scale*c_scale}
CR0 R0 VSS {c_local*wire_scale*c_scale}
.ends mmd
