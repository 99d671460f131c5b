# The first 3 MHz presets lost lock after a cold start

With ALPHA 737 (0.180) and BETA 125 (0.0019) the linear loop gave 2.99 MHz with 1.2 dB of peaking at all three corners, and the model's tone sweep gave 3.00 to 3.02 MHz. The RTL's relock sweep around the ff parameter set (`tests/cases/model_ff.json`, Verilator, run on its own outside the bench) then gave no relock figure, because the cold start at N = 19 never locked. The sequencer reached tracking after 6653 cycles, raised loss of lock and went back to band search 500 cycles later, so the start ran past the harness's 7500 cycles. The same start with the old presets (819 and 197) locked in 6661 cycles.

Each lower BETA we tried next failed somewhere else in the same way, with tracking reached and lost again about 500 cycles later:

| ALPHA, BETA | Linear loop | Failing start |
|---|---|---|
| 737, 125 | 2.99 MHz, 1.2 dB | N = 19 at ff (relock sweep) |
| 725, 140 | 3.00 MHz, 1.35 dB | 18.5 at tt with the first STOP 3.5 ns late (logic bench, start phase sweep) |
| 714, 150 | 3.00 MHz, 1.46 dB | N = 19 at tt (relock sweep) |
| 703, 160 | 3.00 MHz, 1.58 dB | none |

The cause is the integral gain. A lower BETA slows the integrator's tail after the sequencer's switches (neighbouring bands, upper bands, the return to the channel), and the neighbouring-band state took 1008 cycles at ff with BETA 125 against 399 with the old presets. Where the tail outlasts the lock detector's window after tracking begins, loss of lock restarts the search. We did not trace it further in the sequencer.

The presets are now ALPHA 703 (0.172) and BETA 160 (0.0024), the lowest BETA of the four that passed every start we ran: the relock sweeps at tt, ss and ff (worst 0.65, 1.40 and 0.67 µs), the start-up at 18.03125 at the three corners, and the logic bench. The start-up at ff still took 7372 cycles (29.5 µs), close to the harness's 7500, so the start-up's margin against the loop gains stays thin.
