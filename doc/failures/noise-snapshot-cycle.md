# Noise: at ss the .noise instants ran into the first kick

## What failed

The noise run at ss (band 21, FINE 188) stopped with "the cycle for the noise instants runs into the first kick". The instants were taken from the first whole cycle of R0 after 0.6 ns, and at ss that cycle began at 0.784 ns and ended at 1.000 ns, after the first kick had started at 0.998 ns.

## Cause

Where the first cycle after a fixed time falls depends on the ring's phase, which moves with the corner. At tt the same rule gave a cycle ending at 0.983 ns and passed by 15 ps.

## Fix

The instants now come from the last whole cycle that begins after 0.4 ns and ends before the first kick. The ring's period has settled to 0.1% by 0.35 ns at tt and ss. At tt this is the same cycle as before, so the tt figures stand.
