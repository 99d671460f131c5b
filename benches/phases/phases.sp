* rxpll eight phases at 4.8 GHz with device mismatch

* run.inc is written for each run, into the folder that ngspice runs in. It holds the seed, the
* corner header, the cells' netlist, the code levels, the time step and stop time, and a
* .nodeset. Its .option seed comes ahead of the header's own, because ngspice keeps the first
* seed it reads and only warns about the rest.
.include "run.inc"
.include "../sampler.sp"
.include "../dco_input.sp"

* Mismatch on for the IP
* The cells' netlist sets mismatch=0, and this later line wins for every device outside the
* fixture subcircuits below, each of which sets its own mismatch=0.
.param mismatch=1

* fixture loads, no mismatch
.subckt phases_lane VDD VSS CK
.param mismatch=0
xsampler VDD VSS CK sampler
.ends phases_lane

.subckt phases_aux VDD VSS AUX AUXQ
.param mismatch=0
xp AUXQ AUX VDD VDD pfet nf=4
xn AUXQ AUX VSS VSS nfet nf=4
.ends phases_aux

.subckt phases_input VDD IB
.param mismatch=0
xinput VDD IB dco_input
.ends phases_input

* supplies
vdco vdd_dco 0 {vdd}
vbuf vdd_buf 0 {vdd}
vfix vdd_fix 0 {vdd}

* bias, enabled, IB1 into the stand-in of a second oscillator's input
venb enb_src 0 0
renb enb_src enb {1e3*r_scale}
xbias vdd_dco 0 enb ib0 ib1 bias
xib1 vdd_fix ib1 phases_input
cwib0 ib0 0 {c_block*wire_scale*c_scale}
cwib1 ib1 0 {c_block*wire_scale*c_scale}
cwenb enb 0 {c_block*wire_scale*c_scale}

* codes, each a DC level through 1 kOhm
vcband4 cband4_src 0 {level_band4}
vcband3 cband3_src 0 {level_band3}
vcband2 cband2_src 0 {level_band2}
vcband1 cband1_src 0 {level_band1}
vcband0 cband0_src 0 {level_band0}
rcband4 cband4_src band4 {1e3*r_scale}
rcband3 cband3_src band3 {1e3*r_scale}
rcband2 cband2_src band2 {1e3*r_scale}
rcband1 cband1_src band1 {1e3*r_scale}
rcband0 cband0_src band0 {1e3*r_scale}
cwband4 band4 0 {c_block*wire_scale*c_scale}
cwband3 band3 0 {c_block*wire_scale*c_scale}
cwband2 band2 0 {c_block*wire_scale*c_scale}
cwband1 band1 0 {c_block*wire_scale*c_scale}
cwband0 band0 0 {c_block*wire_scale*c_scale}
vcfine7 cfine7_src 0 {level_fine7}
vcfine6 cfine6_src 0 {level_fine6}
vcfine5 cfine5_src 0 {level_fine5}
vcfine4 cfine4_src 0 {level_fine4}
vcfine3 cfine3_src 0 {level_fine3}
vcfine2 cfine2_src 0 {level_fine2}
vcfine1 cfine1_src 0 {level_fine1}
vcfine0 cfine0_src 0 {level_fine0}
rcfine7 cfine7_src fine7 {1e3*r_scale}
rcfine6 cfine6_src fine6 {1e3*r_scale}
rcfine5 cfine5_src fine5 {1e3*r_scale}
rcfine4 cfine4_src fine4 {1e3*r_scale}
rcfine3 cfine3_src fine3 {1e3*r_scale}
rcfine2 cfine2_src fine2 {1e3*r_scale}
rcfine1 cfine1_src fine1 {1e3*r_scale}
rcfine0 cfine0_src fine0 {1e3*r_scale}
cwfine7 fine7 0 {c_block*wire_scale*c_scale}
cwfine6 fine6 0 {c_block*wire_scale*c_scale}
cwfine5 fine5 0 {c_block*wire_scale*c_scale}
cwfine4 fine4 0 {c_block*wire_scale*c_scale}
cwfine3 fine3 0 {c_block*wire_scale*c_scale}
cwfine2 fine2 0 {c_block*wire_scale*c_scale}
cwfine1 fine1 0 {c_block*wire_scale*c_scale}
cwfine0 fine0 0 {c_block*wire_scale*c_scale}

* filter in place, as in tracking
vbypass bypass 0 0

* oscillator
xdco vdd_dco 0 ib0 bypass band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ r0 r1 r2 r3 r4 r5 r6 r7 dco
cwr0 r0 0 {c_block*wire_scale*c_scale}
cwr1 r1 0 {c_block*wire_scale*c_scale}
cwr2 r2 0 {c_block*wire_scale*c_scale}
cwr3 r3 0 {c_block*wire_scale*c_scale}
cwr4 r4 0 {c_block*wire_scale*c_scale}
cwr5 r5 0 {c_block*wire_scale*c_scale}
cwr6 r6 0 {c_block*wire_scale*c_scale}
cwr7 r7 0 {c_block*wire_scale*c_scale}

* phase buffers, OUTk in phase with Rk
xbuf0 vdd_buf 0 r0 r4 out0 aux0 phasebuf
xbuf1 vdd_buf 0 r1 r5 out1 aux1 phasebuf
xbuf2 vdd_buf 0 r2 r6 out2 aux2 phasebuf
xbuf3 vdd_buf 0 r3 r7 out3 aux3 phasebuf
xbuf4 vdd_buf 0 r4 r0 out4 aux4 phasebuf
xbuf5 vdd_buf 0 r5 r1 out5 aux5 phasebuf
xbuf6 vdd_buf 0 r6 r2 out6 aux6 phasebuf
xbuf7 vdd_buf 0 r7 r3 out7 aux7 phasebuf
cwout0 out0 0 {c_block*wire_scale*c_scale}
cwout1 out1 0 {c_block*wire_scale*c_scale}
cwout2 out2 0 {c_block*wire_scale*c_scale}
cwout3 out3 0 {c_block*wire_scale*c_scale}
cwout4 out4 0 {c_block*wire_scale*c_scale}
cwout5 out5 0 {c_block*wire_scale*c_scale}
cwout6 out6 0 {c_block*wire_scale*c_scale}
cwout7 out7 0 {c_block*wire_scale*c_scale}

* AUX into a divider-sized inverter
xaux0 vdd_fix 0 aux0 auxq0 phases_aux
xaux1 vdd_fix 0 aux1 auxq1 phases_aux
xaux2 vdd_fix 0 aux2 auxq2 phases_aux
xaux3 vdd_fix 0 aux3 auxq3 phases_aux
xaux4 vdd_fix 0 aux4 auxq4 phases_aux
xaux5 vdd_fix 0 aux5 auxq5 phases_aux
xaux6 vdd_fix 0 aux6 auxq6 phases_aux
xaux7 vdd_fix 0 aux7 auxq7 phases_aux
cwaux0 aux0 0 {c_block*wire_scale*c_scale}
cwaux1 aux1 0 {c_block*wire_scale*c_scale}
cwaux2 aux2 0 {c_block*wire_scale*c_scale}
cwaux3 aux3 0 {c_block*wire_scale*c_scale}
cwaux4 aux4 0 {c_block*wire_scale*c_scale}
cwaux5 aux5 0 {c_block*wire_scale*c_scale}
cwaux6 aux6 0 {c_block*wire_scale*c_scale}
cwaux7 aux7 0 {c_block*wire_scale*c_scale}
cwauxq0 auxq0 0 {c_local*wire_scale*c_scale}
cwauxq1 auxq1 0 {c_local*wire_scale*c_scale}
cwauxq2 auxq2 0 {c_local*wire_scale*c_scale}
cwauxq3 auxq3 0 {c_local*wire_scale*c_scale}
cwauxq4 auxq4 0 {c_local*wire_scale*c_scale}
cwauxq5 auxq5 0 {c_local*wire_scale*c_scale}
cwauxq6 auxq6 0 {c_local*wire_scale*c_scale}
cwauxq7 auxq7 0 {c_local*wire_scale*c_scale}

* four lane samplers on every OUT, one c_lane branch each
xlane0_0 vdd_fix 0 out0 phases_lane
xlane0_1 vdd_fix 0 out0 phases_lane
xlane0_2 vdd_fix 0 out0 phases_lane
xlane0_3 vdd_fix 0 out0 phases_lane
xlane1_0 vdd_fix 0 out1 phases_lane
xlane1_1 vdd_fix 0 out1 phases_lane
xlane1_2 vdd_fix 0 out1 phases_lane
xlane1_3 vdd_fix 0 out1 phases_lane
xlane2_0 vdd_fix 0 out2 phases_lane
xlane2_1 vdd_fix 0 out2 phases_lane
xlane2_2 vdd_fix 0 out2 phases_lane
xlane2_3 vdd_fix 0 out2 phases_lane
xlane3_0 vdd_fix 0 out3 phases_lane
xlane3_1 vdd_fix 0 out3 phases_lane
xlane3_2 vdd_fix 0 out3 phases_lane
xlane3_3 vdd_fix 0 out3 phases_lane
xlane4_0 vdd_fix 0 out4 phases_lane
xlane4_1 vdd_fix 0 out4 phases_lane
xlane4_2 vdd_fix 0 out4 phases_lane
xlane4_3 vdd_fix 0 out4 phases_lane
xlane5_0 vdd_fix 0 out5 phases_lane
xlane5_1 vdd_fix 0 out5 phases_lane
xlane5_2 vdd_fix 0 out5 phases_lane
xlane5_3 vdd_fix 0 out5 phases_lane
xlane6_0 vdd_fix 0 out6 phases_lane
xlane6_1 vdd_fix 0 out6 phases_lane
xlane6_2 vdd_fix 0 out6 phases_lane
xlane6_3 vdd_fix 0 out6 phases_lane
xlane7_0 vdd_fix 0 out7 phases_lane
xlane7_1 vdd_fix 0 out7 phases_lane
xlane7_2 vdd_fix 0 out7 phases_lane
xlane7_3 vdd_fix 0 out7 phases_lane
clane0_0 out0 0 {c_lane*wire_scale*c_scale}
clane0_1 out0 0 {c_lane*wire_scale*c_scale}
clane0_2 out0 0 {c_lane*wire_scale*c_scale}
clane0_3 out0 0 {c_lane*wire_scale*c_scale}
clane1_0 out1 0 {c_lane*wire_scale*c_scale}
clane1_1 out1 0 {c_lane*wire_scale*c_scale}
clane1_2 out1 0 {c_lane*wire_scale*c_scale}
clane1_3 out1 0 {c_lane*wire_scale*c_scale}
clane2_0 out2 0 {c_lane*wire_scale*c_scale}
clane2_1 out2 0 {c_lane*wire_scale*c_scale}
clane2_2 out2 0 {c_lane*wire_scale*c_scale}
clane2_3 out2 0 {c_lane*wire_scale*c_scale}
clane3_0 out3 0 {c_lane*wire_scale*c_scale}
clane3_1 out3 0 {c_lane*wire_scale*c_scale}
clane3_2 out3 0 {c_lane*wire_scale*c_scale}
clane3_3 out3 0 {c_lane*wire_scale*c_scale}
clane4_0 out4 0 {c_lane*wire_scale*c_scale}
clane4_1 out4 0 {c_lane*wire_scale*c_scale}
clane4_2 out4 0 {c_lane*wire_scale*c_scale}
clane4_3 out4 0 {c_lane*wire_scale*c_scale}
clane5_0 out5 0 {c_lane*wire_scale*c_scale}
clane5_1 out5 0 {c_lane*wire_scale*c_scale}
clane5_2 out5 0 {c_lane*wire_scale*c_scale}
clane5_3 out5 0 {c_lane*wire_scale*c_scale}
clane6_0 out6 0 {c_lane*wire_scale*c_scale}
clane6_1 out6 0 {c_lane*wire_scale*c_scale}
clane6_2 out6 0 {c_lane*wire_scale*c_scale}
clane6_3 out6 0 {c_lane*wire_scale*c_scale}
clane7_0 out7 0 {c_lane*wire_scale*c_scale}
clane7_1 out7 0 {c_lane*wire_scale*c_scale}
clane7_2 out7 0 {c_lane*wire_scale*c_scale}
clane7_3 out7 0 {c_lane*wire_scale*c_scale}

* The starting point leaves the ring near its metastable point, so a 10 fC kick on R0 starts it.
* With 1 fC the ring under the buffers' 40-fin inputs took up to 0.5 ns to grow at the lowest code.
ikick 0 r0 pwl(0 0 2p 1m 10p 1m 12p 0)

* KLU lost the operating point of some seeds where the default solver found it, so it is
* left out here.
.options method=trap reltol=2e-3 abstol=1e-10
.tran {tstep} {tstop} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
print @n.xbias.xna.n1[delvtrand] @n.xdco.xstarve.n1[delvtrand] @n.xdco.xst2.xnb.n1[delvtrand]
print @n.xbuf0.xpa.n1[delvtrand] @n.xbuf5.xno.n1[delvtrand]
print @n.xlane3_1.xsampler.xtail.n1[delvtrand] @n.xaux6.xn.n1[delvtrand]
wrdata phases.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
quit
.endc
.end
