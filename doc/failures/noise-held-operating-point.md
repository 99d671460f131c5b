# Noise: operating point of the held ring lost at some instants

## What failed

In CI the model bench failed at ff with `noise/noise_00.sp: Error: Transient op failed, timestep too small`. The decks of instants 0 and 2 at ff spent minutes in gmin and source stepping before they gave up, while the other instants took 10 to 30 s. The run of the baseline at ff on the same commit failed in the same way (instant 2 lost the operating point of every second .noise analysis, about 60 s each).

## Cause

Each .noise deck held R0 to R7 and VR, and gave a .nodeset only to the two filtered gates. Newton started every other node (phase buffer latches and drivers, bias cell, code drivers, band switches) from zero, and direct Newton never converged. Dynamic gmin stepping usually found the point, but at some instants it ended in NaN on every band switch node, and true gmin, source stepping and the transient operating point followed and failed. Each deck runs .noise nine times, once for each holding source, and each of them solves the operating point from scratch, so a bad instant paid that nine times.

## Fix

A short run of the kick deck, stopped at the first kick and without the kick source, writes every node. Its waveform is the same as the kick runs' up to there, sample for sample. Each instant now has an operating point deck with every unheld node set to its transient level at that instant. That deck converges after one dynamic gmin stepping. The .noise deck then gets the solved operating point as its .nodeset, and its nine analyses converge without gmin stepping. At ff instant 2 now takes 2 s for the operating point and 2 s for the nine .noise runs, against 16 s with the transient's levels alone. Where the old deck converged, the spectra agree with it to 1e-13 at ff. At tt they moved by up to 1% at a node and instant, and the ring's white and flicker FM levels by 0.003% and 0.14%, which is within the decks' reltol of 2e-3.
