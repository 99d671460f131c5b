# Loop bench block swaps

The settling run was first closed on behavioural blocks and then given its transistor blocks one at a time, refbuf, then DTC, then TDC. The oscillator, divider and retimer stay behavioural in this run (`benches/loop/dco_model.v`), and the RTL runs in d_cosim with them. This note keeps the swaps that failed and why. Every run below was a standalone run of the settling deck that `rxpll/benches/loop.py` writes, at tt, from a 30 ps starting error, and the figures are from the schematic.

## Behavioural loop

`benches/loop/standin_loop.v` closes the same RTL and oscillator model around a behavioural DTC and TDC in Icarus alone, and `benches/loop/standins.sp` holds behavioural refbuf, dtc and tdc with the real port orders for the ngspice deck. Both locked, with the phase error inside ±5 ps about 22 cycles after the loop was enabled and staying there.

The first closure drove FINE up while the TDC read full scale early. That was the sign of the proportional path in `loop_filter`, which `doc/failures/logic-filter-signed-mux.md` describes and which is fixed in the RTL.

## Swaps

| Block on transistors | Result |
|---|---|
| refbuf | Locked as with the behavioural refbuf. |
| refbuf, DTC (first version) | Failed. A five-cycle pattern of about ±6 ps rode on the settling error. |
| refbuf, DTC, TDC (first DTC) | Closed, with the same pattern, at about 20 s of CPU a reference cycle. |
| refbuf, DTC (revised), TDC | Locked. From 29.2 ps the error stayed inside ±5 ps from 472 ns after the loop was enabled, and the worst of the last 40 cycles was 3.9 ps (`doc/lock_transient.png`). |

At FCW 19.2 the DTC code cycles through about 0, 0.2, 0.4, 0.6 and 0.8 of the gain, so five codes carry the whole fractional correction. With the first DTC these codes (0, 76, 151, 226 and 302) had static delays of 147.4, 189.0, 224.7, 277.6 and 313.6 ps, steps of 41.6, 35.7, 52.9 and 36.0 ps where 41.7 ps was wanted. After taking out the slow settling, the phase error at codes 151 and 226 sat 6.9 ps above and 5.9 ps below the mean, which is that nonlinearity, so the ±5 ps window could not hold. The revised DTC gives steps of 38.5, 39.2, 37.1 and 40.8 ps at the same codes, measured in the same static deck (refbuf driving the DTC, 2 fF load, 1 ps maximum step). The loop bench now fits the DTC gain on exactly these codes.

In the locked run the error undershoots to about −10 ps before it comes back. The preset FINE leaves the oscillator a fraction of a code off the channel, and the proportional path holds that offset as phase until the integrator takes it over, with a time constant of about 70 cycles.

The block figures behind that run were made outside the bench at tt: the TDC thresholds by the TDC bench's own `measure_thresholds`, and the tuning points and the DTC transfer by small decks of our own, because the DCO bench's `measure_tuning` did not exist yet.

## Run time

The TDC has 486 transistors, the DTC 137 and the refbuf 21. With the 5 ps maximum step that `doc/failures/loop-cosim-time-step.md` explains, the settling deck takes about 2000 Newton iterations a reference cycle at about 10 ms each, mostly in device evaluation. The locked run above took 4735 s of CPU for its open-loop pre-run and 206 cycles, about 23 s a cycle, so the settling run alone needs more than an hour of CPU at one corner, against about 30 minutes for the whole bench.

The bench as it stands took 1957 s of CPU and 17.2 minutes of wall time at tt (`signoff sim` of the loop bench on commit 0ed56ca, schematic, on a machine shared with other runs). The table gives each part, with its time points, which do not depend on the machine's load as the CPU time does. Runs of one commit took 282 to 329 s of CPU for the block measurements.

| Part | Time points | Wall time | Before the cuts (commit 6c8162a) |
|---|---|---|---|
| Block measurements, four workers and the ring alignment | | 2.0 min, 303 s of CPU | 3.1 min, 337 s of CPU |
| DTC transfer, rough and fitted decks | 7595 and 15998 | 42 and 78 s | 22287 and 15970, 113 and 75 s |
| Settling run, 71 reference cycles | 57851 | 12.4 min | 58460 |
| Transistor alignment, open loop | 4968 | 3.0 min | 4968 |
| Transistor run, 18 reference cycles | 19113 | 12.2 min | 19496 |
| Whole bench | | 17.2 min, 1957 s of CPU | 19.6 min, 2044 s of CPU |

The settling run and the transistor branch run side by side after the block measurements, and together they take about 85 % of the CPU. Their length is set by what they must show (40 locked cycles after about 21 of settling, and the tenth edge after the step), and their cost per time point by the 932 and about 1650 transistors, each evaluated about three times a time point (2.9 Newton iterations on average). `doc/failures/loop-cpu-cuts.md` lists the faster settings we tried and what they did to the figures.

The rough DTC gain now comes from codes 0 and 1023, and the fitted deck measures the codes near gain × k / 5 for k = 1 to 6 (the sixth brackets the stepped codes for the model), so the model interpolates the DTC between those codes rather than on a 128-code grid. That moved the agreement figure from 13.6 to 14.2 % at tt. The gain came out 408.9 codes where it had been 409.0, which raised the start error by 0.08 ps. Cycle 23 after the enable then read 5.006 ps instead of 4.999 ps, so settle_ns went from 84 to 96 ns, while the residual stayed at 3.9 ps and the loop stayed locked. Note that settle_ns steps by whole cycles whenever one late error crosses 5 ps.
