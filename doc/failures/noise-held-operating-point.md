# Noise: operating point of the held ring lost at some instants

## What failed

In CI the model bench failed at ff with `noise/noise_00.sp: Error: Transient op failed, timestep too small`. A run at ff on the same commit failed the same way. Its deck of instant 2 lost the operating point in every second .noise analysis after about 60 s of gmin stepping, source stepping and a transient operating point each, while the decks that converged took 10 to 30 s.

## Cause

Each .noise deck held R0 to R7 and VR and gave a .nodeset only to the two filtered gates, so Newton started every other node from zero. Direct Newton never converged, and at some instants gmin stepping ended in NaN on every unheld node. Several node types have a poor DC path while the ring is held. The capacitor nodes behind off band switches have only leakage to ground, and the crossing latches of the phase buffers see inputs near their crossing. Each deck runs .noise nine times, once for each holding source, and each of them solves the operating point from scratch, so a bad instant paid that nine times.

No single start has found every instant at ff. Setting every unheld node to its level in the transient fixed instants 0 and 2 of that run, but failed at others that the filtered gates alone had passed. 1 TΩ from every node to ground (`rshunt`) fixed most of those and failed at two others. Which instants fail moves when the instants move by a fraction of a picosecond.

## Fix

- A run of R0's kick deck stopped at the first kick writes every node. Up to there it is the kick run sample for sample, and the cycle starts at R0's mid-swing in the whole kick run, so the instants and held levels are exactly those of the earlier decks.
- Each instant gets an operating point deck of its own, and the .noise deck gets the solved point as its .nodeset. Its nine analyses then converge at once (2 s for the point and 2 s for the nine .noise runs at instant 2 of the first ff run, against 16 s from the transient's levels alone). Where the earlier deck converged at ff, the spectra agree with it to 1e-13.
- Both nodes of every phase buffer's input latch are held at the transient's levels, beside the ring nodes and VR. With the latches free, the held circuit can have three operating points where a buffer's inputs sit near their crossing, and at ff no start found one at every instant (instants 14 and 16 of one run lost their point even from the solved one, and with 1 TΩ shunts). With the latches held, the failing deck of instant 16 converged in 1.2 s. On an instant that had converged without it, the total noise current at each ring node moved by 3e-6 and its part from devices outside the ring by under 0.5 %, since the latches reach the ring nodes only through the input gates.
- The operating point deck starts from the transient's levels at every unheld node, then from those with 1 TΩ from every node to ground, then from the filtered gates alone, and then from those with the shunts. In the next ff run (`signoff sim signoff/rxpll.toml model --corner ff`, schematic) instant 0 converged from the transient's levels with the shunts, instant 3 only from the filtered gates with the shunts, and the other 18 from the transient's levels, and the bench finished. The shunts add 1.6e-32 A²/Hz at a node against about 1e-22 A²/Hz at a ring node.
