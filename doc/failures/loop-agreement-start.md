# Agreement figure set by the transistor run's start

## What failed

The agreement row read 93.5 % at tt and 85.2 % at ss in CI, against 20 %. By the tenth edge after the 30 ps step the transistor loop at tt had corrected 6.9 ps and the model 12.1 ps, which looked like a transistor loop of half the model's gain.

## Cause

Two things of the bench, not of the loop. The transistor ring's preset frequency came from a 2.5 ns run, which times only six periods after the ring's start, so the fractional FINE preset was about 0.8 MHz off the channel at tt and the transistor run drifted by 2 to 3 ps a cycle around the step. The model's ring sat exactly on the channel. Once that was mended the two loops corrected 11.7 and 12.1 ps by the tenth edge (`signoff sim signoff/rxpll.toml loop --corner tt`, schematic), but the figure still read 40.7 %. The transistor run starts from initial conditions and was still pulling in by about 3 ps when the step came, while the model started in steady state, so the two errors differed by 4 ps before the step and that offset counted in full against the 12 ps correction.

## Fix

The open-loop transistor run, whose 75 ring periods are timed with a straight-line fit, now sets the tuning fit's scale before the fractional FINE is chosen. The agreement takes each run from its own error on the edge before the step, so it compares the two responses to the step. Its test with a transistor loop of half the model's gain still gives 38.4 %, with or without a 4 ps offset, and fails. From the same tt run's edges the figure is 8.1 %.
