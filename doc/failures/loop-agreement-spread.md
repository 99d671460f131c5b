# Loop bench: the agreement figure jumps with a 1 ppm change of the ring

## What failed

With IB1 made a pin and ended in the new stand-in, `signoff sim` of the loop bench at tt on commit 8aea21a (schematic) gave an agreement of 25.3 %, over the 20 % limit, against 14.2 % on commit 6afb6d6. Every other figure stayed within its last printed digit or moved by 0.01 ps (the phase step, 29.59 against 29.58 ps), and power rose from 1.705 to 1.707 mW.

## Cause

The new load on IB1 moved the ring in place by about 1 ppm. The open-loop alignment measured a period of 208.38251 ps against 208.38227 ps, which moved the fractional FINE preset by 0.004 of a code (word 8965539 against 8965289). The transistor run's phase errors stayed within 0.05 ps of the earlier run up to the step, but the model's errors moved by up to 1.1 ps, because a slightly different preset changes the FINE dither and which side of a 3 ps TDC threshold the model's edges fall on. The figure is the difference of two moves at a single edge over a correction of about 13 ps, so 1 ps of it is 8 points.

We replayed the model on the stored waveforms of both runs with its tuning scale moved in 0.1 ppm steps over ±2 ppm, twice the change that the pin made. The transistor side was held fixed. The first two rows are at tt.

| Transistor run | Agreement over ±2 ppm (%) | Mean (%) | Standard deviation (points) | Points over 20 % |
|---|---|---|---|---|
| Commit 6afb6d6, IB1 in the 4-fin diode | 13.5 to 23.6 | 17.5 | 3.0 | 10 of 41 |
| Commit 8aea21a, IB1 in the stand-in | 15.8 to 26.2 | 20.8 | 3.2 | 24 of 41 |
| Commit 8aea21a at ss, IB1 in the stand-in (printed 4.8 %) | 4.3 to 11.0 | 8.8 | 2.0 | 0 of 41 |

So the printed figure carries about ±3 points of spread from the model's quantisation alone, and a change that moves the ring by a part per million can carry it over the limit.

## Fix

Not fixed. The agreement row misses at tt on commit 8aea21a and stays a listed miss. A steadier figure would take the model over the alignment's frequency uncertainty (for example the mean over the ±2 ppm sweep above) or compare the moves over several edges after the step, but either is a change to what the row measures and needs its own agreement before it goes in.
