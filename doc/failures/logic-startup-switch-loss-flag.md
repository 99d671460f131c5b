# A cold start left the sticky loss-of-lock flag set

## What failed

The specification asks for lock and loss-of-lock detection in the logic. After an ordinary cold start at 18.03125 the `loss_of_lock` pin and STATUS bit 8 read loss of lock on the tt and ss parameter sets, although the loop locked on the channel without ever losing lock in tracking. The logic bench's cold-start cases, extended to read the flag from reset to lock before anything clears it (commit e503c77, run on the RTL of commit dc0e21a with `python3 -m rxpll.benches.logic --cases cold_start_spur_ss cold_start_spur_tt cold_start_near_integer cold_start_4g0 cold_start_4g8`), failed that check three times:

| Case | Start-up's last switch begins | Pin first high | BAND, FINE, error before it |
|---|---|---|---|
| `cold_start_spur_tt` (18.03125, tt) | cycle 6176 | cycle 6212 | 22, 0, −16 codes |
| `cold_start_spur_ss` (18.03125, ss) | cycle 6368 | cycle 6383 | 29, 0, −16 codes |
| `cold_start_4g8` (19.2, tt) | cycle 6098 | cycle 6132 | 22, 0, −16 codes |

The cold starts at 16.0 and 17 + 1/65536 (tt) passed it. Cycles count from the harness's first cycle in reset, and every case locked in tracking at the same cycle as before.

## Cause

`rxpll_logic` sets the sticky bit from `loss_event && !loss_expected`, and the sequencer set `loss_expected` only while it learns a neighbouring band, trains the DTC or learns the bands above the training band. The last of those bands can fail at a rail (FINE 0 above), and the start-up's switch to the channel then spends 75 to 81 cycles in its FINE arithmetic with the loop still there. The detector stays armed until the switch's settle pulse, counts 16 cycles at full scale and reports them. The sequencer itself ignores a loss in a start-up switch, so only the flag was wrong.

The cold-start cases had cleared the sticky bit on lock before judging it (failure note "Logic bench: loss of lock read as raised in a locked loop"), so no case read it from reset.

## Fix

`loss_expected` also holds in the sequencer's SWITCH state when the switch is not a channel switch from tracking, that is in start-up's switch to the training channel and its switch to the channel. A loss in tracking, at the end of a settling window that times out, or in a channel switch from tracking still sets the flag and restarts band search. The sequencer testbench checks `loss_expected` in every cycle of both start-up switches and its absence in a channel switch, and the logic bench's cold starts keep the check from reset to lock, now with a tt case at 18.03125.

After the fix (commit fbffa2e) `signoff sim signoff/rxpll.toml logic --corner tt` printed `failures = 0` and `reset_unknowns = 0`, with every cold start locking at the same cycle as before (26.236 µs at tt and 26.992 µs at ss for 18.03125, logic bench, RTL on the model parameter sets).

The flow routed the logic again (`signoff sim signoff/rxpll.toml flow --corner tt` on commit fbffa2e, extracted layout of the logic): setup slack 123.40 ps, hold slack 22.39 ps, no route violation, 10,603 cells and 1.870 mW, against 151.55 ps, 22.57 ps, 10,849 cells and 1.760 mW in the fresh-clone CI of commit 2e9b290. The activity that the power reads is the same on both RTLs, so the 0.110 mW (6 %) more on row logic_power, already a listed miss, came with the new netlist's synthesis and placement and not with the fix's behaviour.
