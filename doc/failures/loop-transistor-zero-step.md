# Transistor run stopped with a zero time step at ss

The open-loop alignment deck of the loop bench at ss (`signoff sim signoff/rxpll.toml loop --corner ss`, schematic) stopped at exactly 19 ns with "Timestep too small; timestep = 6.25e-24", naming a d_cosim drive bridge's branch. 19 ns is a breakpoint of the REF pulse source (the start of its falling edge), and the run used a 5 ps maximum step.

Copies of the same deck with 15 ps bridge edges, or with `rshunt`, stopped at the same instant. With a 4 ps maximum step it ran to the end. The mechanism inside ngspice's event handling was not found, so the transistor decks now use a 4 ps maximum step. They run beside the settling run, so the extra steps cost no wall time.
