# CI stays over its 300 CPU-minutes

## What failed

The fresh-clone CI run of commit 7e251a9 on 8 cores took 343.8 CPU-minutes (user and system time of every process `.ci/run` waited for) and 48 minutes 58 seconds of wall time, against a budget of 300 CPU-minutes. The spec check ended OPEN on the same five rows as before, and the four faults were caught.

| Part | CPU-minutes |
|---|---|
| Loop bench, tt, ss and ff | 122.6 |
| Model bench, tt, ss and ff | 80.1 |
| Flow bench | 40.7 |
| dco bench | 21.6 |
| tdc_mismatch bench | 15.9 |
| phases bench | 13.4 |
| mmd, tdc and logic benches | 13.0 |
| Faults' reruns (model at tt 23.7, phases at tt 3.0, logic 1.2, flow 4.1) | 32.0 |
| Build, `make test` and signoff's own work | 4.5 |

The same CI of commit 2e9b290 an hour later, whose changes after 7e251a9 only restructure code and documents, gave every figure again and took 306.7 CPU-minutes and 42 minutes 55 seconds (loop 107.9, model 70.2, flow 38.7, faults 28.8). The two runs differ by 11% with nothing else on the machine.

## Cause

The benches and faults cost close to 300 CPU-minutes even on a machine with little else to do, and CI's own load adds 4 to 27% to each run. `.ci/run` keeps about 30 processes runnable on the 8 cores, because signoff starts eight bench runs at once and the model and loop benches run several ngspice processes each. Alone on the machine (load 2 to 6) the loop bench at tt took 1955.9 s against 2321.7 s in CI, the model bench at tt 1200.5 to 1294.9 s against 1526.4 s, and the flow bench 2335.3 s against 2440.6 s. The failure note "CI ran just over its hour" measured the same effect on one deck (13% with eight copies, 19% with sixteen). We profiled the first 24 ns of the loop's settling deck at tt with perf: 88% of its time goes into the BSIM-CMG model's evaluation and its exp, log and pow calls, and the logic in Icarus takes no visible share, so a deck's cost is its devices times its time points.

## What changed

- The flow bench times hold after global routing and stops before detailed routing when a corner misses (design note "Layout of the logic", section Run time). The hold fault's rerun took 247.6 s of CPU in this CI against about 39 CPU-minutes for a second routed flow, and the rows' figures did not move.
- The model bench builds the RTL once for its two Verilator cases, finds the ring's seed operating points once a corner, and takes the drift at the corner's own temperature from the ring's period run. That saves about 35 s a corner, and no figure moved (design note "Loop model", section Run time).

## Status

Open, as `ci_cpu` in `signoff/pending`. A cut to 300 with a margin needs about 50 CPU-minutes more. The largest parts are the loop bench's settling and transistor runs, about three quarters of its time, and the model bench's DTC transfer, about 40% of its time, whose decks are at their shortest without moving figures (failure note "Faster loop decks that moved the figures" and design note "Loop model"). Holding CI's load near the core count would take back part of the sixth but lengthen its wall time, and we have not tried it. A routed logic inside the project's 8,000 cells would shorten the flow by about a quarter, since detailed routing follows the instance count.
