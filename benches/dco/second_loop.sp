* rxpll oscillator at one code with its lane loads, and a second oscillator on the bias cell's IB1

* second_loop.inc holds the corner header, the cells' netlist, the code levels of the first
* oscillator, a .nodeset for both oscillators, the time step and stop time, and the times at
* which the second oscillator's BYPASS rises (rise) and falls (fall).
.include "second_loop.inc"

.include "../sampler.sp"

* supplies, one for each oscillator
vdco vdd_dco 0 {vdd}
vbuf vdd_buf 0 {vdd}
vfix vdd_fix 0 {vdd}
vsecond vdd_second 0 {vdd}

* bias, enabled, with IB0 into the first oscillator and IB1 into the second
venb enb_src 0 0
renb enb_src enb {1e3*r_scale}
xbias vdd_dco 0 enb ib0 ib1 bias
cwib0 ib0 0 {c_block*wire_scale*c_scale}
cwib1 ib1 0 {c_block*wire_scale*c_scale}
cwenb enb 0 {c_block*wire_scale*c_scale}

* first oscillator, filter in place as in tracking
.include "codes.sp"
vbypass bypass 0 0
xdco vdd_dco 0 ib0 bypass band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ r0 r1 r2 r3 r4 r5 r6 r7 dco

* phase buffers and lane loads of the first oscillator, as in the oscillator fixture
xbuf0 vdd_buf 0 r0 r4 out0 aux0 phasebuf
cwr0 r0 0 {c_block*wire_scale*c_scale}
cwout0 out0 0 {c_block*wire_scale*c_scale}
cwaux0 aux0 0 {c_block*wire_scale*c_scale}
xlanes0 vdd_fix 0 out0 sampler_quad
clanes0 out0 0 {4*c_lane*wire_scale*c_scale}
xauxp0 auxq0 aux0 vdd_fix vdd_fix pfet nf=4
xauxn0 auxq0 aux0 0 0 nfet nf=4
cwauxq0 auxq0 0 {c_local*wire_scale*c_scale}

xbuf1 vdd_buf 0 r1 r5 out1 aux1 phasebuf
cwr1 r1 0 {c_block*wire_scale*c_scale}
cwout1 out1 0 {c_block*wire_scale*c_scale}
cwaux1 aux1 0 {c_block*wire_scale*c_scale}
xlanes1 vdd_fix 0 out1 sampler_quad
clanes1 out1 0 {4*c_lane*wire_scale*c_scale}
xauxp1 auxq1 aux1 vdd_fix vdd_fix pfet nf=4
xauxn1 auxq1 aux1 0 0 nfet nf=4
cwauxq1 auxq1 0 {c_local*wire_scale*c_scale}

xbuf2 vdd_buf 0 r2 r6 out2 aux2 phasebuf
cwr2 r2 0 {c_block*wire_scale*c_scale}
cwout2 out2 0 {c_block*wire_scale*c_scale}
cwaux2 aux2 0 {c_block*wire_scale*c_scale}
xlanes2 vdd_fix 0 out2 sampler_quad
clanes2 out2 0 {4*c_lane*wire_scale*c_scale}
xauxp2 auxq2 aux2 vdd_fix vdd_fix pfet nf=4
xauxn2 auxq2 aux2 0 0 nfet nf=4
cwauxq2 auxq2 0 {c_local*wire_scale*c_scale}

xbuf3 vdd_buf 0 r3 r7 out3 aux3 phasebuf
cwr3 r3 0 {c_block*wire_scale*c_scale}
cwout3 out3 0 {c_block*wire_scale*c_scale}
cwaux3 aux3 0 {c_block*wire_scale*c_scale}
xlanes3 vdd_fix 0 out3 sampler_quad
clanes3 out3 0 {4*c_lane*wire_scale*c_scale}
xauxp3 auxq3 aux3 vdd_fix vdd_fix pfet nf=4
xauxn3 auxq3 aux3 0 0 nfet nf=4
cwauxq3 auxq3 0 {c_local*wire_scale*c_scale}

xbuf4 vdd_buf 0 r4 r0 out4 aux4 phasebuf
cwr4 r4 0 {c_block*wire_scale*c_scale}
cwout4 out4 0 {c_block*wire_scale*c_scale}
cwaux4 aux4 0 {c_block*wire_scale*c_scale}
xlanes4 vdd_fix 0 out4 sampler_quad
clanes4 out4 0 {4*c_lane*wire_scale*c_scale}
xauxp4 auxq4 aux4 vdd_fix vdd_fix pfet nf=4
xauxn4 auxq4 aux4 0 0 nfet nf=4
cwauxq4 auxq4 0 {c_local*wire_scale*c_scale}

xbuf5 vdd_buf 0 r5 r1 out5 aux5 phasebuf
cwr5 r5 0 {c_block*wire_scale*c_scale}
cwout5 out5 0 {c_block*wire_scale*c_scale}
cwaux5 aux5 0 {c_block*wire_scale*c_scale}
xlanes5 vdd_fix 0 out5 sampler_quad
clanes5 out5 0 {4*c_lane*wire_scale*c_scale}
xauxp5 auxq5 aux5 vdd_fix vdd_fix pfet nf=4
xauxn5 auxq5 aux5 0 0 nfet nf=4
cwauxq5 auxq5 0 {c_local*wire_scale*c_scale}

xbuf6 vdd_buf 0 r6 r2 out6 aux6 phasebuf
cwr6 r6 0 {c_block*wire_scale*c_scale}
cwout6 out6 0 {c_block*wire_scale*c_scale}
cwaux6 aux6 0 {c_block*wire_scale*c_scale}
xlanes6 vdd_fix 0 out6 sampler_quad
clanes6 out6 0 {4*c_lane*wire_scale*c_scale}
xauxp6 auxq6 aux6 vdd_fix vdd_fix pfet nf=4
xauxn6 auxq6 aux6 0 0 nfet nf=4
cwauxq6 auxq6 0 {c_local*wire_scale*c_scale}

xbuf7 vdd_buf 0 r7 r3 out7 aux7 phasebuf
cwr7 r7 0 {c_block*wire_scale*c_scale}
cwout7 out7 0 {c_block*wire_scale*c_scale}
cwaux7 aux7 0 {c_block*wire_scale*c_scale}
xlanes7 vdd_fix 0 out7 sampler_quad
clanes7 out7 0 {4*c_lane*wire_scale*c_scale}
xauxp7 auxq7 aux7 vdd_fix vdd_fix pfet nf=4
xauxn7 auxq7 aux7 0 0 nfet nf=4
cwauxq7 auxq7 0 {c_local*wire_scale*c_scale}

* second oscillator at band 16 and FINE 128, without phase buffers
* Its ring nodes carry the wire load that the first one's have, since a second loop would load
* them with its own buffers.
vsband0 sband0_src 0 0
rsband0 sband0_src sband0 {1e3*r_scale}
cwsband0 sband0 0 {c_block*wire_scale*c_scale}
vsband1 sband1_src 0 0
rsband1 sband1_src sband1 {1e3*r_scale}
cwsband1 sband1 0 {c_block*wire_scale*c_scale}
vsband2 sband2_src 0 0
rsband2 sband2_src sband2 {1e3*r_scale}
cwsband2 sband2 0 {c_block*wire_scale*c_scale}
vsband3 sband3_src 0 0
rsband3 sband3_src sband3 {1e3*r_scale}
cwsband3 sband3 0 {c_block*wire_scale*c_scale}
vsband4 sband4_src 0 {vdd}
rsband4 sband4_src sband4 {1e3*r_scale}
cwsband4 sband4 0 {c_block*wire_scale*c_scale}
vsfine0 sfine0_src 0 0
rsfine0 sfine0_src sfine0 {1e3*r_scale}
cwsfine0 sfine0 0 {c_block*wire_scale*c_scale}
vsfine1 sfine1_src 0 0
rsfine1 sfine1_src sfine1 {1e3*r_scale}
cwsfine1 sfine1 0 {c_block*wire_scale*c_scale}
vsfine2 sfine2_src 0 0
rsfine2 sfine2_src sfine2 {1e3*r_scale}
cwsfine2 sfine2 0 {c_block*wire_scale*c_scale}
vsfine3 sfine3_src 0 0
rsfine3 sfine3_src sfine3 {1e3*r_scale}
cwsfine3 sfine3 0 {c_block*wire_scale*c_scale}
vsfine4 sfine4_src 0 0
rsfine4 sfine4_src sfine4 {1e3*r_scale}
cwsfine4 sfine4 0 {c_block*wire_scale*c_scale}
vsfine5 sfine5_src 0 0
rsfine5 sfine5_src sfine5 {1e3*r_scale}
cwsfine5 sfine5 0 {c_block*wire_scale*c_scale}
vsfine6 sfine6_src 0 0
rsfine6 sfine6_src sfine6 {1e3*r_scale}
cwsfine6 sfine6 0 {c_block*wire_scale*c_scale}
vsfine7 sfine7_src 0 {vdd}
rsfine7 sfine7_src sfine7 {1e3*r_scale}
cwsfine7 sfine7 0 {c_block*wire_scale*c_scale}

* BYPASS steps up and down while the first ring runs
vsbypass sbypass_src 0 PWL(0 0 {rise} 0 {rise+20p} {vdd} {fall} {vdd} {fall+20p} 0)
rsbypass sbypass_src sbypass {1e3*r_scale}
cwsbypass sbypass 0 {c_block*wire_scale*c_scale}

xsecond vdd_second 0 ib1 sbypass sband4 sband3 sband2 sband1 sband0 sfine7 sfine6 sfine5 sfine4 sfine3 sfine2
+ sfine1 sfine0 q0 q1 q2 q3 q4 q5 q6 q7 dco
cwq0 q0 0 {c_block*wire_scale*c_scale}
cwq1 q1 0 {c_block*wire_scale*c_scale}
cwq2 q2 0 {c_block*wire_scale*c_scale}
cwq3 q3 0 {c_block*wire_scale*c_scale}
cwq4 q4 0 {c_block*wire_scale*c_scale}
cwq5 q5 0 {c_block*wire_scale*c_scale}
cwq6 q6 0 {c_block*wire_scale*c_scale}
cwq7 q7 0 {c_block*wire_scale*c_scale}

* Both rings sit balanced on their metastable points after the operating point, so each gets a
* 1 fC kick, the second 50 ps later to keep them out of step.
ikick 0 r0 pwl(0 0 2p 100u 10p 100u 12p 0)
ikicks 0 q0 pwl(50p 0 52p 100u 60p 100u 62p 0)

.options method=trap reltol=2e-3 abstol=1e-10
.options klu
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata second_loop.txt v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(q0) v(q4) v(sbypass) v(ib0) v(ib1)
quit
.endc
.end
