# Faster loop decks that moved the figures

We looked for CPU in the loop bench's settling run, which takes about 800 s of its 2000 s at tt. Three changes ran faster but changed what the run measures, so none of them is in the bench. Every trial was a copy of the settling deck written by `signoff sim` of the loop bench at tt on commit 6c8162a (schematic), cut to 26 reference cycles and run alone, with the phase errors compared cycle by cycle against the same copy at the bench's settings (5 ps maximum step, default tolerances).

| Change | Time points | Phase error against the bench's settings |
|---|---|---|
| 6 ps maximum step | 16% fewer | up to 3.8 ps apart, 2.8 ps lower on the enable cycle |
| `chgtol=3e-15`, 10 ps maximum step | 39% fewer | 2 to 19 ps lower |
| `chgtol=1e-15`, 10 ps maximum step | 21% fewer, but 13% more CPU | up to 6 ps apart, scattered from cycle to cycle |

With a tighter charge tolerance the truncation check starts to limit the step, but it lets the DTC and TDC edges through with errors that the fixed 5 ps step does not make. Looser Newton tolerances (`reltol=1e-2`, `vntol=1e-4` or `abstol=1e-9`) left the count of iterations at about 2.9 a time point and saved nothing, since nearly all the time is spent evaluating devices.

Closing the settling loop at CKL edge 4 instead of 6 would have saved two cycles. The decoder's sample on the first edge after STOP is seen does not follow the phase, so the filter's first step was taken from 16 where edge 5 read 8 TDC steps (the bench at tt on commit e6b3b78 with ENABLE_CYCLE set to 4), and the settling then started from a kick that the planned 30 ps start does not contain. The settling run stays closed at edge 6. Edge 3 does not work at all, because the sequencer does not take a start written one edge after reset.

The transistor decks were tried at a 5 ps maximum step in place of 4 ps, in a whole run of the bench at tt (commit 960c1b9 with the step changed, schematic). The bench took 1846 s of CPU against 2087 s at 4 ps on the same commit, but the ring at FINE 134 ran 7 MHz slower than at 4 ps, so the alignment took three rings and settled on FINE 140 where it had taken 136, and the DTC's 30 ps step came out at 31.40 ps against 29.58 ps. The agreement figure moved from 14.2 to 14.8 %, the retimer margins by 0.7 and 0.45 ps. The transistor decks stay at 4 ps, since the phase step and the ring's tuning depend on it, and 5 ps has not been run at ss, where it once stopped with a zero time step.

The cuts that did go in leave every deck's settings alone. The rough DTC gain comes from codes 0 and 1023 in place of nine codes, no DTC code is measured twice, and runs end 1 ns after their last REF edge once STOP has been placed next to START.
