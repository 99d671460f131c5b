* rxpll oscillator start-up, from ENB falling to 100 ns after BYPASS falls

* startup.inc holds the corner header, the cells' netlist, the code levels and the times of
* the ENB and BYPASS edges (enable, release) and of the run's end (finish).
.include "startup.inc"
.include "../dco_input.sp"

* The circuit is the oscillator fixture without the phase buffers. They load only the ring
* nodes, and with the ring at rest their crossing latches sit on a metastable point where the
* transient stalls. The ring gets no kick, and the gates see the starving device and the DAC as
* in the ring.

* supplies
vdco vdd_dco 0 {vdd}
vbuf vdd_buf 0 {vdd}
vfix vdd_fix 0 {vdd}

* bias, enabled at the ENB edge
* A 20 ps ENB edge stopped gear with a zero time step once the starving filter had 15 pF and
* 16-fin bypass switches, so ENB falls over 100 ps, still a logic edge.
venb enb_src 0 PWL(0 {vdd} {enable} {vdd} {enable+100p} 0)
renb enb_src enb {1e3*r_scale}
xbias vdd_dco 0 enb ib0 ib1 bias
xib1 vdd_fix ib1 dco_input
cwib0 ib0 0 {c_block*wire_scale*c_scale}
cwib1 ib1 0 {c_block*wire_scale*c_scale}
cwenb enb 0 {c_block*wire_scale*c_scale}

.include "codes.sp"

* BYPASS falls at the end of the bias wait
vbypass bypass_src 0 PWL(0 {vdd} {release} {vdd} {release+20p} 0)
rbypass bypass_src bypass {1e3*r_scale}
cwbypass bypass 0 {c_block*wire_scale*c_scale}

xdco vdd_dco 0 ib0 bypass band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ r0 r1 r2 r3 r4 r5 r6 r7 dco

* Trap rings on the 1 ps ENB input node once the steps grow to nanoseconds, so gear is used.
* The ring leaves its balanced point once VR passes about 0.15 V and runs from there. With steps
* of up to 1 ns gear stopped with a zero time step where it first flipped, so steps stay at 20 ps.
.options method=gear reltol=2e-3 abstol=1e-10
.options klu
.tran 100p {finish} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata startup.txt v(xdco.vb) v(xdco.vd) v(r0) v(r4) v(bypass)
quit
.endc
.end
