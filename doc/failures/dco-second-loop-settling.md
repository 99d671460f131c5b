# Second oscillator case: a frequency step that was the first ring still settling

## What failed

At ss the second-oscillator case printed a step of +24.6 ppm when the second oscillator's BYPASS rose, and +0.1 ppm when it fell (`signoff sim signoff/rxpll.toml dco --corner ss`, commit 8d99f41 with the windows of 1.5 ns after 0.5 ns, schematic).

## Cause

The first ring was still settling after its kick. Over 0.5 ns windows of the same run it ran at 4.804417, 4.804583 and 4.804651 GHz from 0.5 to 2.0 ns and stayed within 20 ppm of 4.80465 GHz after that, on both sides of the BYPASS edges. The step was the end of the ring's start, not the second oscillator.

## Fix

The first window now starts 1.5 ns after the kick. The bench also prints the change from the first half of that window to its second, which shows what the run resolves at all (-29.5 ppm at ff on commit 96ee482, with 0.5 ns halves).

## Status

Mended.
