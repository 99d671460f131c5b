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

Two things in the sequencer depend on the presets in ways that the tracking loop does not. Acquisition runs on the raw presets with the gear, and whether it locks from a given starting phase changes from one pair to the next without any order. The loop-gain measurement after it can be far off, and the scaled gains then double. In the runs around the model, a lower BETA also slows the integrator's tail after the sequencer's switches (the neighbouring-band state took 1008 cycles at ff with BETA 125 against 399), and where the tail outlasts the lock detector's window after tracking begins, loss of lock restarts the search.

The model and its closed form are ready for the change. The presets can move once acquisition and the loop-gain measurement hold for lower presets, for example with acquisition gains of their own.
