# Noise: operating point of the held ring lost at some instants

## What failed

In CI the model bench failed at ff with `noise/noise_00.sp: Error: Transient op failed, timestep too small`. A run at ff on the same commit failed the same way. Its deck of instant 2 lost the operating point in every second .noise analysis after about 60 s of gmin stepping, source stepping and a transient operating point each, while the decks that converged took 10 to 30 s.

## Cause

Each .noise deck held R0 to R7 and VR and gave a .nodeset only to the two filtered gates, so Newton started every other node from zero. Direct Newton never converged, and at some instants gmin stepping ended in NaN on every unheld node. Several node types have a poor DC path while the ring is held. The capacitor nodes behind off band switches have only leakage to ground, and the crossing latches of the phase buffers see inputs near their crossing. Each deck runs .noise nine times, once for each holding source, and each of them solves the operating point from scratch, so a bad instant paid that nine times.

No single start has found every instant at ff. Setting every unheld node to its level in the transient fixed instants 0 and 2 of that run, but failed at others that the filtered gates alone had passed. 1 TΩ from every node to ground (`rshunt`) fixed most of those and failed at two others. Which instants fail moves when the instants move by a fraction of a picosecond.

## Fix, so far

- A run of R0's kick deck stopped at the first kick writes every node. Up to there it is the kick run sample for sample, and the cycle starts at R0's mid-swing in the whole kick run, so the instants and held levels are exactly those of the earlier decks.
- Each instant gets an operating point deck of its own. It starts from the transient's levels, then from those with the shunts, then from the filtered gates, then from those with the shunts, and the first that converges is used. The shunts add 1.6e-32 A²/Hz of noise at a node against about 1e-22 A²/Hz at a ring node.
- The .noise deck gets the solved point as its .nodeset (with the shunts where the point needed them). Its nine analyses then converge at once at most instants (2 s for the point and 2 s for the nine .noise runs at instant 2 of the first run, against 16 s from the transient's levels alone). Where the earlier deck converged at ff, the spectra agree with it to 1e-13.
- A .noise deck that still loses its point runs again with the shunts, and then from the start that found the point.

This is not enough at ff. In the last run every instant found its operating point, but the .noise decks of instants 14 and 16 lost it again from the solved point, and instant 16 lost it with the shunts as well, so the bench failed. Still open: an operating point that .noise cannot lose, for example by holding the off band switches' capacitor nodes at their solved levels in the .noise deck, or a transient of the held circuit replayed from the kick run up to the instant.
