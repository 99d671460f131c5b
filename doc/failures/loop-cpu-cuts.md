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

## Where the CPU goes

The table gives each deck's CPU time in `signoff sim` of the loop bench at tt on commit 8aea21a (schematic, block pool cut to two workers), read from the process table once a second, so a deck shorter than a second can be missed. The bench took 2350 s of CPU in all.

| Deck | Simulated time | Decks | CPU (s) |
|---|---|---|---|
| Settling run, refbuf, DTC and TDC on transistors with the oscillator model | 282 ns | 1 | 939 |
| Transistor run, the whole macro | 71.3 ns | 1 | 833 |
| Open-loop alignment, the whole macro | 19.5 ns | 1 | 206 |
| DTC transfer, rough and fitted codes | 14.5 and 30.5 ns | 2 | 159 |
| Ring at the preset codes | 2.5 ns each | 2 | 61 |
| Divider and retimer | | 1 | 50 |
| TDC latch leads and taps | | 12 | 58 |
| Oscillator tuning, kicks and refbuf | | 15 | 11 |

In the settling and transistor runs the time step sits at its maximum for 95 and 97 % of the points, so their CPU follows their simulated time, and together they are three quarters of the bench. The same decks took up to 14 % more CPU than in the run of commit 6afb6d6 half an hour earlier (the block measurements 303 s against 267 s, the unchanged settling deck 939 s against 889 s), because the machine carried a load of 12 to 18 on its 8 cores. Whole-bench CPU (2216 s before the cut, 2350 s after) therefore cannot show a cut of a few percent, and we compare the count of time points instead.

## What each run reads

The transistor run now ends 1 ns after REF edge 17. The step lands on edge 7 and the agreement reads the tenth edge after it, so edge 18 was simulated for no figure. The run has 18097 time points against 19114 (5.3 % fewer, about 45 s of CPU at tt). The bench was replayed on the waveforms of the 18-cycle run at tt (commit 6afb6d6) with its transistor table cut at the new stop time, and every figure came out as printed (agreement 14.2 %, retimer margins 109.71 and 98.35 ps). Power moves from 1.7050 to 1.7054 mW, since its window loses one cycle, and prints as 1.705 mW either way. At ss on commit 8aea21a the shorter run also holds the tenth edge after the step (agreement 4.8 %, every other figure printed), and its transistor run took 712 s of CPU.

The settling run has no cycle to cut. At tt on commit 6afb6d6 the error entered the 5 ps window at cycle 24 after the enable, and lock is judged on the last 40 cycles. Cut to 63 cycles the run still locks with the same 3.89 ps residual, and cut to 62 it reads 5.005 ps and does not lock.

The alignment reads the phase error on REF edges 3 and 4, the ring's frequency from 3 ns to its end and the retimer margins over its divisions, so it cannot end earlier without moving those figures. Every block measurement feeds the runs or the model. The model takes all 32 TDC thresholds, the refbuf's arm, clear and CKL delays and the DTC delays at the loop's codes, and the settling run takes the divider's delay and clock-to-Q.

So the loop bench is about 2 % cheaper, well short of a quarter. The remaining candidates all move figures. Dropping the alignment (9 %) would leave REF and the fractional FINE preset to the 2.5 ns ring run, which once left the tt run 3 MHz off its FINE. Merging the two DTC decks (about 1 %) would need the fitted codes before the rough gain is known.

After the DCO and bias cell moved to 20 nm gates, `signoff sim` of the loop bench at tt on commit 159a21d (schematic) took 2407 s of CPU at a machine load of 5 to 7, with every row met (agreement 5.5 %, power 3.869 mW). Its transistor run took 840 s and its alignment 243 s against 833 and 206 s before, and the ring alignment needed three ring runs, so the redrawn ring costs more CPU per nanosecond than the old one.

## The shorter transistor run, withdrawn

In the fresh-clone CI of commit 4d4da61, with the merged logic, the transistor run cut to end 1 ns after REF edge 17 printed no agreement figure at tt and ff, because the step landed later than edge 7 and the tenth edge after it fell outside the run. The run is back at 15 cycles after the lead, which is the length the earlier whole runs used. It has not been run again since.
