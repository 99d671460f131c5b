* oscillator fixture: bias, dco and eight phase buffers at one code, with the bench loads

* A deck sets lanes ahead of this file. With lanes=0 the phase buffers drive no samplers.
.include "../sampler.sp"
.include "../dco_input.sp"

* supplies, split so each group's power can be read
* The AC term serves the supply noise runs and is idle everywhere else.
vdco vdd_dco 0 {vdd} ac 1
vbuf vdd_buf 0 {vdd}
vfix vdd_fix 0 {vdd}

* bias, enabled, with IB1 ending in the stand-in of a second oscillator's input
venb enb_src 0 0
renb enb_src enb {1e3*r_scale}
xbias vdd_dco 0 enb ib0 ib1 bias
xib1 vdd_fix ib1 dco_input
cwib0 ib0 0 {c_block*wire_scale*c_scale}
cwib1 ib1 0 {c_block*wire_scale*c_scale}
cwenb enb 0 {c_block*wire_scale*c_scale}

.include "codes.sp"

* filter in place, as in tracking
vbypass bypass 0 0

xdco vdd_dco 0 ib0 bypass band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ r0 r1 r2 r3 r4 r5 r6 r7 dco

* phase buffers, each ring node on the INP of one and the INN of another
* OUT drives four lane samplers, each on its own branch, as one sampler_quad with the four
* branch loads in one capacitor. AUX drives an inverter the size of the divider and retimer
* clock inputs, which stands in for the MMD, the retimer or the dummy.

xbuf0 vdd_buf 0 r0 r4 out0 aux0 phasebuf
cwr0 r0 0 {c_block*wire_scale*c_scale}
cwout0 out0 0 {c_block*wire_scale*c_scale}
cwaux0 aux0 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes0 vdd_fix 0 out0 sampler_quad
clanes0 out0 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp0 auxq0 aux0 vdd_fix vdd_fix pfet nf=4
xauxn0 auxq0 aux0 0 0 nfet nf=4
cwauxq0 auxq0 0 {c_local*wire_scale*c_scale}

xbuf1 vdd_buf 0 r1 r5 out1 aux1 phasebuf
cwr1 r1 0 {c_block*wire_scale*c_scale}
cwout1 out1 0 {c_block*wire_scale*c_scale}
cwaux1 aux1 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes1 vdd_fix 0 out1 sampler_quad
clanes1 out1 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp1 auxq1 aux1 vdd_fix vdd_fix pfet nf=4
xauxn1 auxq1 aux1 0 0 nfet nf=4
cwauxq1 auxq1 0 {c_local*wire_scale*c_scale}

xbuf2 vdd_buf 0 r2 r6 out2 aux2 phasebuf
cwr2 r2 0 {c_block*wire_scale*c_scale}
cwout2 out2 0 {c_block*wire_scale*c_scale}
cwaux2 aux2 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes2 vdd_fix 0 out2 sampler_quad
clanes2 out2 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp2 auxq2 aux2 vdd_fix vdd_fix pfet nf=4
xauxn2 auxq2 aux2 0 0 nfet nf=4
cwauxq2 auxq2 0 {c_local*wire_scale*c_scale}

xbuf3 vdd_buf 0 r3 r7 out3 aux3 phasebuf
cwr3 r3 0 {c_block*wire_scale*c_scale}
cwout3 out3 0 {c_block*wire_scale*c_scale}
cwaux3 aux3 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes3 vdd_fix 0 out3 sampler_quad
clanes3 out3 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp3 auxq3 aux3 vdd_fix vdd_fix pfet nf=4
xauxn3 auxq3 aux3 0 0 nfet nf=4
cwauxq3 auxq3 0 {c_local*wire_scale*c_scale}

xbuf4 vdd_buf 0 r4 r0 out4 aux4 phasebuf
cwr4 r4 0 {c_block*wire_scale*c_scale}
cwout4 out4 0 {c_block*wire_scale*c_scale}
cwaux4 aux4 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes4 vdd_fix 0 out4 sampler_quad
clanes4 out4 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp4 auxq4 aux4 vdd_fix vdd_fix pfet nf=4
xauxn4 auxq4 aux4 0 0 nfet nf=4
cwauxq4 auxq4 0 {c_local*wire_scale*c_scale}

xbuf5 vdd_buf 0 r5 r1 out5 aux5 phasebuf
cwr5 r5 0 {c_block*wire_scale*c_scale}
cwout5 out5 0 {c_block*wire_scale*c_scale}
cwaux5 aux5 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes5 vdd_fix 0 out5 sampler_quad
clanes5 out5 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp5 auxq5 aux5 vdd_fix vdd_fix pfet nf=4
xauxn5 auxq5 aux5 0 0 nfet nf=4
cwauxq5 auxq5 0 {c_local*wire_scale*c_scale}

xbuf6 vdd_buf 0 r6 r2 out6 aux6 phasebuf
cwr6 r6 0 {c_block*wire_scale*c_scale}
cwout6 out6 0 {c_block*wire_scale*c_scale}
cwaux6 aux6 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes6 vdd_fix 0 out6 sampler_quad
clanes6 out6 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp6 auxq6 aux6 vdd_fix vdd_fix pfet nf=4
xauxn6 auxq6 aux6 0 0 nfet nf=4
cwauxq6 auxq6 0 {c_local*wire_scale*c_scale}

xbuf7 vdd_buf 0 r7 r3 out7 aux7 phasebuf
cwr7 r7 0 {c_block*wire_scale*c_scale}
cwout7 out7 0 {c_block*wire_scale*c_scale}
cwaux7 aux7 0 {c_block*wire_scale*c_scale}
.if (lanes == 1)
xlanes7 vdd_fix 0 out7 sampler_quad
clanes7 out7 0 {4*c_lane*wire_scale*c_scale}
.endif
xauxp7 auxq7 aux7 vdd_fix vdd_fix pfet nf=4
xauxn7 auxq7 aux7 0 0 nfet nf=4
cwauxq7 auxq7 0 {c_local*wire_scale*c_scale}
