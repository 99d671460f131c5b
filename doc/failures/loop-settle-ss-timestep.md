# Settling run stopped at 241 ns at ss

At the first landing the settling run of the loop bench at ss stopped with "Timestep too small" at 241 ns. We ran it again at ss with the reworked bench (standalone run of the loop bench's own command, block figures from that run, settling run placed by the Icarus open-loop run) and it stopped at the same instant: "Timestep too small; time = 2.41e-07, timestep = 6.25e-24: trouble with node vfixture#branch". The loop was in a different state in the two runs (the second started 45 ps off and was within 2 ps of lock by then), so the stop does not depend on what the loop is doing.

241 ns is the start of a REF rising edge (1 ns plus 60 periods), and the step of 6.25e-24 s is below the spacing of doubles at that time. The transistor deck at ss stopped in the same way at 19 ns, a REF falling breakpoint, with a 5 ps maximum step, as `loop-transistor-zero-step.md` records. In both, ngspice reaches a time a rounding error short of a breakpoint of the REF pulse source while d_cosim and its bridges are in the deck, and then cannot take the remaining step. We did not find where in ngspice's breakpoint handling this happens, and we have no change that is shown to avoid it. The REF high and low times (1.98 ns) are whole multiples of both maximum steps that were tried (4 ps and 5 ps), which is our first suspect.

Not fixed yet. The next step is to rerun the ss settling deck to past 241 ns with a REF edge of 21 ps, so that the pulse's breakpoints no longer fall on the maximum step's grid, and to check at tt that the phase errors move by less than 0.2 ps.
