# Oscillator drift runs: no operating point at -40 C from the seeds of 125 C

## What failed

The first version of the drift case ran one deck per code with both temperatures in its control section (`option temp=-40`, `run`, `option temp=125`, `run`), and both runs started Newton from the corner's own operating points. At ss (`signoff sim signoff/rxpll.toml dco --corner ss` on commit 8d99f41, schematic) the run at -40 C went through gmin and source stepping and stopped with "Transient op failed, timestep too small", trouble with node ENB, and the bench printed no figure.

## Cause

The corner's own operating points at ss are at 125 C. At -40 C the bias core and the ring sit far enough from them that Newton finds no way there from that start, the same failure the tuning deck shows without its seeds.

## Fix

Each temperature now runs the ordinary tuning deck under a header that includes the corner's own and then sets the temperature with a later `.temp` line, which ngspice takes over the first. Each temperature finds its own two seed operating points with the bias cell first, as every corner does. Each tuning log must show its analysis at the temperature asked for, and at ss and ff, where one of the two temperatures is the corner's own, that run gave the corner's figure exactly (4.599221 GHz at ss and 4.627112 GHz at ff, commit 96ee482). The control-section deck was dropped.

## Status

Mended.
