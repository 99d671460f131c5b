# Settling run stopped at 241 ns at ss

At the first landing the settling run of the loop bench at ss stopped with "Timestep too small" at 241 ns. We ran it again at ss with the reworked bench (standalone run of the loop bench's own command, block figures from that run, settling run placed by the Icarus open-loop run) and it stopped at the same instant: "Timestep too small; time = 2.41e-07, timestep = 6.25e-24: trouble with node vfixture#branch". The loop was in a different state in the two runs (the second started 45 ps off and was within 2 ps of lock by then), so the stop does not depend on what the loop is doing.

241 ns is the start of a REF rising edge (1 ns plus 60 periods), and the step of 6.25e-24 s is below the spacing of doubles at that time. The transistor deck at ss stopped in the same way at 19 ns, a REF falling breakpoint, with a 5 ps maximum step, as `loop-transistor-zero-step.md` records. We did not find the place in ngspice's breakpoint handling, but a small deck reproduces the stop in about a minute: the ss settling deck with only the REF driver, refbuf, the bridges and the Icarus image (logic and oscillator model), which stops at 241 ns as the whole deck did. With the REF source delayed by 1 ps it stops at 241.001 ns. With 21 ps REF edges in place of 20 ps, which makes the high and low times 1.979 ns and no longer whole multiples of the 5 ps maximum step, it ran to 250 ns. So ngspice, stepping at its maximum step through the quiet part of a REF phase, lands a rounding error short of the next breakpoint of the pulse source and cannot take the remaining step while the event-driven bridges are in the deck.

The loop decks now drive REF with 21 ps edges. The whole ss settling run with this change has not been run yet, and the phase errors at tt have not been compared against the 20 ps edges.
