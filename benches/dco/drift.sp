* rxpll oscillator at one code with its lane loads, at -40 C and at 125 C

* drift.inc holds the corner header, the cells' netlist, the code levels, the time step and stop
* time, and a .nodeset from the operating points at the corner's own temperature.
.include "drift.inc"

.param lanes=1
.include "fixture.sp"

ikick 0 r0 pwl(0 0 2p 100u 10p 100u 12p 0)

.options method=trap reltol=2e-3 abstol=1e-10
.options klu
.tran {step} {stop} 0 {step}

* The header sets the corner's temperature with .temp. The option command sets the circuit's
* temperature for every analysis that follows, so each run below starts from its own operating
* point at that temperature.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=-40
run
wrdata drift_cold.txt v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
option temp=125
run
wrdata drift_hot.txt v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
quit
.endc
.end
