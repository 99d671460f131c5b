# Cold start at ff never locks on the 20 nm DCO

## What failed

With the parameter sets of the redrawn DCO, the logic bench's cold starts at ff (the temperature ramp at 18.5 and the switch case from 16) never locked. The sequencer went from band search to acquisition, stayed there about 1,365 cycles and went back to band search, for all 7,500 cycles of the case. The model bench at ff printed no start-up or relock figure for the same reason.

## Cause

Acquisition runs at the raw ALPHA and BETA presets with the gear, which multiplies alpha by 4 and beta by 16, before the loop gain is measured. The redrawn ring's FINE gain at ff puts the raw loop gain at 0.12 (0.11 before), and the linear loop with the real delay and that gear peaks by 26 to 31 dB at ff, so the error rings for longer than the settling window allows.

## Analysis

We ran the gear candidates on the project's linear loop (`LinearLoop` on the tt parameter set, whose delay of three cycles plus the landing share, about 3.6 cycles, is within 1 % of those of ss and ff, and with the ring's gain set for each raw loop gain) with `python3 tools/acquisition_gear.py` on commit 979b743. The peaking is that of the reference transfer with α and β multiplied by the gear. The settling time comes from the same loop run cycle by cycle as a difference equation, with the error rounded and held within ±16 as the decoder and the coarse phase give it, and with lock_detect's window (at least 64 cycles, then 16 in a row within ±2, at most 500). Each cell gives the peaking, then the worst cycle at which the window closes and the worst cycle of lock (128 more in a row within ±2 at the tracking gains), over 40 starts: a ring slow or fast by 4, 8, 12 and 16 TDC steps a cycle, from starting phases of −12 to +12 steps. A start whose window runs out counts as missed. These figures come from the linear loop, not from the RTL or the schematic.

| Gear | G 0.04 | G 0.055 | G 0.085 | G 0.12 |
|---|---|---|---|---|
| x4/x16 | 3.4 dB, 435 / 563 | 4.8 dB, 250 / 378 | 12.6 dB, 141 / 269 | 26.7 dB, 40 of 40 missed |
| x2/x8 | 4.1 dB, 20 of 40 missed | 3.6 dB, 20 of 40 missed | 3.5 dB, 394 / 522 | 5.7 dB, 220 / 348 |
| x3/x9 | 2.6 dB, 20 of 40 missed | 2.6 dB, 10 of 40 missed | 5.6 dB, 246 / 395 | 13.1 dB, 154 / 282 |
| x2/x4 | 2.2 dB, 30 of 40 missed | 1.9 dB, 20 of 40 missed | 1.7 dB, 10 of 40 missed | 4.0 dB, 381 / 524 |
| x2/x16 | 7.7 dB, 20 of 40 missed | 7.2 dB, 10 of 40 missed | 7.5 dB, 282 / 410 | 10.3 dB, 171 / 299 |
| x4/x16, x2/x8 in a second window | 3.4 dB, 435 / 563 | 4.8 dB, 250 / 378 | 12.6 dB, 141 / 269 | 26.7 dB, 564 / 692 |
| x4/x16, x2/x8 after 7 reversals of 8 steps | 3.4 dB, 435 / 563 | 4.8 dB, 250 / 378 | 12.6 dB, 141 / 269 | 26.7 dB, 122 / 250 |

The slowest pull-ins want β at x16, and the top of the range wants α at x2 or less. x4/x16 rings without end at 0.12, and every fixed gear that is stable there misses half-band offsets at 0.04 and 0.055. Falling back to x2/x8 in a second window acquires everywhere, but at ff it costs a whole missed window (564 cycles, against a 500-cycle limit for a switch), which would also push the start-up near its 30 µs. On the same loop a pull-in flips the sign of an error of 8 steps or more at most three times up to 0.085 and five times at 0.1 (offsets up to 16 steps a cycle, phases up to ±14 steps), while the ringing at 0.12 flips it about every 12 cycles. So the fix keeps x4/x16 and drops to x2/x8 for the rest of the window once such an error has flipped sign seven times.

## Fix

The sequencer counts those reversals in acquisition only and raises `downshift` on the seventh, which takes the loop filter's gear from x4/x16 to x2/x8 until the window closes. Every other settling window (neighbours, upper bands, training and channel switches) runs on the scaled gains and keeps x4/x16, so tracking and relock are unchanged. A first version counted only full-scale reversals and never fired at ff, because the error rang there at about ±12 steps with a period of about 24 cycles after two full-scale flips of the pull-in (logic bench, case `switch_ff_16_to_31_32`, before this commit).

The logic bench (`signoff sim signoff/rxpll.toml logic --corner tt`) gave failures = 0 with the fix (commit 979b743) and 5 without it (commit a042c87, the two ff cases). The cold starts reached lock on the channel in these cycles from reset (RTL around the model's committed parameter sets, Icarus).

| Case | Corner | Cycles to lock, with the fix |
|---|---|---|
| temperature_ramp_ff, 18.5 at −40 C | ff | 6487 |
| switch_ff_16_to_31_32, 16.0 | ff | 6346 (relock at 16 + 31/32 in 248) |
| temperature_ramp_tt, 18.5 | tt | 6544 |
| cold_start_4g0, 16.0 | tt | 6121 |
| cold_start_spur_ss, 18.03125 | ss | 6748 |
| temperature_ramp_ss, 18.5 at 125 C | ss | 6763 |

## Status

Fixed for the model bench's parameter sets at all three corners. In the logic testbench (`tests/rtl/run.sh test` on commit 979b743, behavioural loop) acquisition at a raw loop gain of 0.120 now locks from all eight starting phases in 304 to 474 cycles, every one of them with the downshift. At 0.041 two of the eight (the DCO moved by 2.5 and 3.5 ns after the runs before them) still miss the window, with the downshift never raised, so the gear there is x4/x16 exactly as before this fix. Their error sits at full scale for 150 to 250 cycles each way while FINE swings between about 40 and 200 codes, so the miss is the pull-in of a large starting phase at low gain and not ringing. The testbench case lists them as misses. They need a faster pull-in at low gain rather than another gear.

The model bench at ff on the same RTL (`signoff sim signoff/rxpll.toml model --corner ff`, on the branch at commit 92b3466, schematic block fits) now prints a start-up of 25.432 µs, where it printed none before. Its relock sweep still gives no figure. Every switch settles except the one from 16 to 16.96875, after which the loop keeps dividing by 16.001, and the cold start at 16.96875 that the sweep runs next never locks. That case is open under the relock row in `signoff/pending`. The model bench at tt and ss gave the same figures as before the change (relock 0.652 and 1.428 µs, start-up 25.012 and 28.084 µs).
