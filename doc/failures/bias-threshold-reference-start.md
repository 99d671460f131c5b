# Bias cell: the threshold-referenced core ran with its start-up on

## What failed

The first threshold-referenced branch of the bias cell gave a current that rose with temperature instead of falling. Its output part went from 16.3 to 22.5 µA between -40 and 125 C at tt (bias cell with two copies of the DCO input, operating point), while the drop across rvt, which sets the current, fell from 0.259 to 0.220 V. At ss and -40 C the branch also collapsed to 1.8 µA, because YT reached 0.650 V on a 0.665 V supply.

## Cause

Two things. The start-up sense inverter on XT was a plain 8-fin RVT device against a two-high 1-fin pull-up. XT runs at only 0.22 to 0.26 V, too low for that device to pull XS down, so XS stayed high and the kick device kept feeding PT into YT. The mirror into xnt then carried about twice the current of the diode. Separately, with an RVT xnt of 8 fins and a 32-fin follower, the two gate-source voltages stacked up to the supply when cold at ss.

## Fix

The sense device is SLVT with 16 fins and the pull-up a four-high stack of 1 fin, so XS sits near 2 mV once the core runs. xnt is LVT, two high with 32 fins, and the follower SLVT with 128 fins, which brings YT down to 0.41 to 0.44 V when cold. The threshold mirrors are four-high stacks so that their copies follow the diode over the drain voltages they see. The branch's output then falls from 17.1 to 12.5 µA between -40 and 125 C at tt.

## Status

Mended.
