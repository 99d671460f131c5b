* receive clock PLL, analog blocks wired as one macro
.include devices.inc

* AUX dummy, a copy of the MMD's clock buffer
.subckt rxpll_auxload VDD VSS CK
xn1 CKB CK VSS VSS nfet nf=2 ; 2 fins: as the MMD's first clock inverter
xp1 CKB CK VDD VDD pfet nf=2 ; 2 fins: as the MMD's first clock inverter
xn2 OUT CKB VSS VSS nfet nf=4 ; 4 fins: as its second, so the first sees the same Miller load
xp2 OUT CKB VDD VDD pfet nf=4 ; 4 fins: as its second
cwckb CKB VSS {c_local*wire_scale*c_scale}
cwout OUT VSS {c_local*wire_scale*c_scale}
.ends rxpll_auxload

.subckt rxpll VDD VSS REF ENB IB1 BYPASS BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 P2 P1 P0
+ Q31 Q30 Q29 Q28 Q27 Q26 Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ CKL STOP SQ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* bias and oscillator, IB1 out to a second loop's DCO input
xbias VDD VSS ENB IB0 IB1 bias
xdco VDD VSS IB0 BYPASS BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 R0 R1 R2 R3 R4 R5 R6 R7 dco

* phase buffers, Rk against R(k+4)
xpb0 VDD VSS R0 R4 PH0 AUX0 phasebuf
xpb1 VDD VSS R1 R5 PH1 AUX1 phasebuf
xpb2 VDD VSS R2 R6 PH2 AUX2 phasebuf
xpb3 VDD VSS R3 R7 PH3 AUX3 phasebuf
xpb4 VDD VSS R4 R0 PH4 AUX4 phasebuf
xpb5 VDD VSS R5 R1 PH5 AUX5 phasebuf
xpb6 VDD VSS R6 R2 PH6 AUX6 phasebuf
xpb7 VDD VSS R7 R3 PH7 AUX7 phasebuf

* divider and retimer
* AUX6 lags AUX0 by three quarters of a period, which puts the MMD output near the middle of
* the retimer's window. The other AUX outputs carry dummies of the MMD's clock load.
xmmd VDD VSS AUX0 P2 P1 P0 DIV mmd
xretimer VDD VSS DIV AUX6 STOP retimer
xdummy1 VDD VSS AUX1 rxpll_auxload
xdummy2 VDD VSS AUX2 rxpll_auxload
xdummy3 VDD VSS AUX3 rxpll_auxload
xdummy4 VDD VSS AUX4 rxpll_auxload
xdummy5 VDD VSS AUX5 rxpll_auxload
xdummy7 VDD VSS AUX7 rxpll_auxload

* reference path and TDC
xrefbuf VDD VSS REF REFOUT CKL RSTB refbuf
xdtc VDD VSS REFOUT START CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 dtc
xtdc VDD VSS START STOP RSTB Q31 Q30 Q29 Q28 Q27 Q26 Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 SQ tdc

* wire loads between blocks
cwref REF VSS {c_block*wire_scale*c_scale}
cwenb ENB VSS {c_block*wire_scale*c_scale}
cwbypass BYPASS VSS {c_block*wire_scale*c_scale}
cwib0 IB0 VSS {c_block*wire_scale*c_scale}
cwib1 IB1 VSS {c_block*wire_scale*c_scale}
cwr0 R0 VSS {c_block*wire_scale*c_scale}
cwr1 R1 VSS {c_block*wire_scale*c_scale}
cwr2 R2 VSS {c_block*wire_scale*c_scale}
cwr3 R3 VSS {c_block*wire_scale*c_scale}
cwr4 R4 VSS {c_block*wire_scale*c_scale}
cwr5 R5 VSS {c_block*wire_scale*c_scale}
cwr6 R6 VSS {c_block*wire_scale*c_scale}
cwr7 R7 VSS {c_block*wire_scale*c_scale}
cwaux0 AUX0 VSS {c_block*wire_scale*c_scale}
cwaux1 AUX1 VSS {c_block*wire_scale*c_scale}
cwaux2 AUX2 VSS {c_block*wire_scale*c_scale}
cwaux3 AUX3 VSS {c_block*wire_scale*c_scale}
cwaux4 AUX4 VSS {c_block*wire_scale*c_scale}
cwaux5 AUX5 VSS {c_block*wire_scale*c_scale}
cwaux6 AUX6 VSS {c_block*wire_scale*c_scale}
cwaux7 AUX7 VSS {c_block*wire_scale*c_scale}
cwph0 PH0 VSS {c_block*wire_scale*c_scale}
cwph1 PH1 VSS {c_block*wire_scale*c_scale}
cwph2 PH2 VSS {c_block*wire_scale*c_scale}
cwph3 PH3 VSS {c_block*wire_scale*c_scale}
cwph4 PH4 VSS {c_block*wire_scale*c_scale}
cwph5 PH5 VSS {c_block*wire_scale*c_scale}
cwph6 PH6 VSS {c_block*wire_scale*c_scale}
cwph7 PH7 VSS {c_block*wire_scale*c_scale}
cwdiv DIV VSS {c_block*wire_scale*c_scale}
cwstop STOP VSS {c_block*wire_scale*c_scale}
cwrefout REFOUT VSS {c_block*wire_scale*c_scale}
cwckl CKL VSS {c_block*wire_scale*c_scale}
cwrstb RSTB VSS {c_block*wire_scale*c_scale}
cwstart START VSS {c_block*wire_scale*c_scale}
cwband4 BAND4 VSS {c_block*wire_scale*c_scale}
cwband3 BAND3 VSS {c_block*wire_scale*c_scale}
cwband2 BAND2 VSS {c_block*wire_scale*c_scale}
cwband1 BAND1 VSS {c_block*wire_scale*c_scale}
cwband0 BAND0 VSS {c_block*wire_scale*c_scale}
cwfine7 FINE7 VSS {c_block*wire_scale*c_scale}
cwfine6 FINE6 VSS {c_block*wire_scale*c_scale}
cwfine5 FINE5 VSS {c_block*wire_scale*c_scale}
cwfine4 FINE4 VSS {c_block*wire_scale*c_scale}
cwfine3 FINE3 VSS {c_block*wire_scale*c_scale}
cwfine2 FINE2 VSS {c_block*wire_scale*c_scale}
cwfine1 FINE1 VSS {c_block*wire_scale*c_scale}
cwfine0 FINE0 VSS {c_block*wire_scale*c_scale}
cwcode9 CODE9 VSS {c_block*wire_scale*c_scale}
cwcode8 CODE8 VSS {c_block*wire_scale*c_scale}
cwcode7 CODE7 VSS {c_block*wire_scale*c_scale}
cwcode6 CODE6 VSS {c_block*wire_scale*c_scale}
cwcode5 CODE5 VSS {c_block*wire_scale*c_scale}
cwcode4 CODE4 VSS {c_block*wire_scale*c_scale}
cwcode3 CODE3 VSS {c_block*wire_scale*c_scale}
cwcode2 CODE2 VSS {c_block*wire_scale*c_scale}
cwcode1 CODE1 VSS {c_block*wire_scale*c_scale}
cwcode0 CODE0 VSS {c_block*wire_scale*c_scale}
cwp2 P2 VSS {c_block*wire_scale*c_scale}
cwp1 P1 VSS {c_block*wire_scale*c_scale}
cwp0 P0 VSS {c_block*wire_scale*c_scale}
cwq31 Q31 VSS {c_block*wire_scale*c_scale}
cwq30 Q30 VSS {c_block*wire_scale*c_scale}
cwq29 Q29 VSS {c_block*wire_scale*c_scale}
cwq28 Q28 VSS {c_block*wire_scale*c_scale}
cwq27 Q27 VSS {c_block*wire_scale*c_scale}
cwq26 Q26 VSS {c_block*wire_scale*c_scale}
cwq25 Q25 VSS {c_block*wire_scale*c_scale}
cwq24 Q24 VSS {c_block*wire_scale*c_scale}
cwq23 Q23 VSS {c_block*wire_scale*c_scale}
cwq22 Q22 VSS {c_block*wire_scale*c_scale}
cwq21 Q21 VSS {c_block*wire_scale*c_scale}
cwq20 Q20 VSS {c_block*wire_scale*c_scale}
cwq19 Q19 VSS {c_block*wire_scale*c_scale}
cwq18 Q18 VSS {c_block*wire_scale*c_scale}
cwq17 Q17 VSS {c_block*wire_scale*c_scale}
cwq16 Q16 VSS {c_block*wire_scale*c_scale}
cwq15 Q15 VSS {c_block*wire_scale*c_scale}
cwq14 Q14 VSS {c_block*wire_scale*c_scale}
cwq13 Q13 VSS {c_block*wire_scale*c_scale}
cwq12 Q12 VSS {c_block*wire_scale*c_scale}
cwq11 Q11 VSS {c_block*wire_scale*c_scale}
cwq10 Q10 VSS {c_block*wire_scale*c_scale}
cwq9 Q9 VSS {c_block*wire_scale*c_scale}
cwq8 Q8 VSS {c_block*wire_scale*c_scale}
cwq7 Q7 VSS {c_block*wire_scale*c_scale}
cwq6 Q6 VSS {c_block*wire_scale*c_scale}
cwq5 Q5 VSS {c_block*wire_scale*c_scale}
cwq4 Q4 VSS {c_block*wire_scale*c_scale}
cwq3 Q3 VSS {c_block*wire_scale*c_scale}
cwq2 Q2 VSS {c_block*wire_scale*c_scale}
cwq1 Q1 VSS {c_block*wire_scale*c_scale}
cwq0 Q0 VSS {c_block*wire_scale*c_scale}

.ends rxpll
