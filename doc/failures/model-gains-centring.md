# Presets for 3 MHz broke the start-up

The loop's −3 dB point sits at 3.55 MHz in the linear loop with its real delay, and lower ALPHA and BETA presets were meant to bring it to 3.0 MHz. The RTL did not start reliably with any pair we tried, so the presets stay at 0.200 and 0.0030 (819 and 197).

With ALPHA 737 and BETA 125 the linear loop gave 2.99 MHz with 1.2 dB of peaking at all three corners, and the model's tone sweep gave 3.00 to 3.02 MHz. The RTL's relock sweep around the ff parameter set (`tests/cases/model_ff.json`, Verilator, run on its own outside the bench) then gave no relock figure, because the cold start at N = 19 never locked. The sequencer reached tracking after 6653 cycles, raised loss of lock and went back to band search 500 cycles later, so the start ran past the harness's 7500 cycles. The same start with the old presets locked in 6661 cycles.

Higher BETA at the same bandwidth moved the failure elsewhere, and the RTL testbench `tests/rtl/rxpll_logic_tb.sv` (Icarus, each pair compiled in with a defparam) failed for every pair we tried:

| ALPHA, BETA | Linear loop at tt | Runs around the model | rxpll_logic_tb |
|---|---|---|---|
| 737, 125 | 2.99 MHz, 1.2 dB | lock lost after a cold start at N = 19, ff | not run |
| 725, 140 | 3.00 MHz, 1.35 dB | lock lost after a cold start at 18.5 with the first STOP 3.5 ns late, tt | acquisition, cold start with the DTC gain 58% high |
| 714, 150 | 3.00 MHz, 1.46 dB | lock lost after a cold start at N = 19, tt | acquisition |
| 703, 160 | 3.00 MHz, 1.58 dB | every start passed | acquisition from one of eight phases |
| 660 to 692, 200 to 170 | 3.00 MHz, 1.7 to 2.1 dB | not run | two or three cases each, acquisition and the G check among them |
| 740 to 800, 160 to 180 | 3.13 to 3.43 MHz | not run | one to three cases each, acquisition in all but 800 and 160, and in two runs the loop gain measured at 0.186 and 0.291 for 0.385 |

The cause is the lock detector's 500-cycle limit on a settling window. Acquisition runs on the raw presets with the gear, and its settling window must close (the error within ±2 codes for 16 cycles) within 500 cycles or it counts as loss of lock. A monitor compiled beside `rxpll_logic_tb` (outside the project) timed that window over the testbench's eight starting phases: 262 to 496 cycles with the old presets, so the worst phase (3.5 ns) keeps only 4 cycles of margin, and 313 to 500 cycles with 703 and 160, where the 3.0 ns phase reached the limit and the sequencer went back to band search. The window grows as the gains fall, so every lower pair fails at some phase. In the runs around the model the loss came exactly 500 cycles after the final switch to the channel, which is the same limit on the settling window that opens there. In some runs the loop-gain measurement after acquisition was also far off (0.186 for 0.385), and the scaled gains then doubled.

The model and its closed form are ready for the change. The presets can move once the settling windows close well inside their limit for lower presets, for example with acquisition gains of their own or a limit set from the gains, and once the loop-gain measurement holds for them. Note that the old presets themselves keep only 4 cycles of that margin in the testbench's acquisition.
