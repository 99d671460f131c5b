# rxpll

rxpll is a fractional-N digital PLL for the deserializer cluster of a switch chip, on the ASAP7 FinFET kit at 0.7 V. It multiplies a 250 MHz reference to 4.0 to 4.8 GHz and hands eight phases to the samplers of four lanes. A DTC delays the reference by the divider's fractional phase ahead of a 2-D Vernier TDC, so the TDC sees only the loop's own small error and the fractional spur is cancelled in time. A first-order accumulator drives a TSPC multi-modulus divider, and a current-starved four-stage differential ring with capacitor bands and a fine current DAC closes the loop.

```
 REF 250 MHz -> refbuf -> dtc --START--> tdc --Q[31:0]--> logic (SystemVerilog, on CKL)
                  |  CKL, TDC clear        ^ STOP            | BAND[4:0] FINE[7:0] CODE[9:0] P[2:0]
                  |                        |                 v
                  |          retimer <--- mmd <--AUX--+    dco (4-stage ring) <-- bias
                  |             ^ CK <-------AUX------+     | R0..R7
                  +------------------------------- phasebuf x8 <-+
                                                   | PH0..PH7 -> four lanes
```

## Results

The tables below are those of the datasheet (`doc/datasheet.md`), made by `tools/datasheet_tables.py` from the spec folder of one whole sign-off run, which each table names. Schematic figures come from the kit's transistors with the stated wire loads, and no layout is extracted. Model figures come from the edge-by-edge loop model, whose parameters the model bench fits to schematic block runs at the same corner. The jitter is an estimate from simulated sensitivities and device noise. A figure in parentheses is printed by its bench at a corner where the row is not judged.

The run named in the tables is the fresh-clone CI run of commit 62bc441 (`.ci/run` with an empty HOME on 8 cores, the locked limits beside the clone), the design as it stands. The lock comparison passed, the spec check passed 36 of its 41 items in 35 minutes, the four planted faults were caught (4 minutes), and the verdict was SIGNOFF OPEN, because five rows miss and stand in `signoff/pending`: the relock sweep at ff (relock), the model's agreement with the transistor loop at ss (agreement), the bias path's jitter (bias_jitter), and the routed logic's size and power (logic_cells and logic_power). The whole run took 40 minutes 37 seconds and 290.9 CPU-minutes (user and system time of every process `.ci/run` waited for), 3 % under the 300 CPU-minutes that CI is budgeted, where the two whole runs before it took 306.7 and 343.8 with the same benches, so the budget is not yet held with margin (ci_cpu in `signoff/pending`). The flow bench's figures (setup slack 123.4 ps, hold slack 22.39 ps, no route violation, 10,603 cells, 1.870 mW) come from the routed layout of the logic, the only layout of the IP.

### Rows of the specification

<!-- begin of table specification, made by tools/datasheet_tables.py -->
| Row | Limit | tt | ss | ff | Source | Status in the run |
|---|---|---|---|---|---|---|
| Lowest frequency, lowest band at its lowest fine code (range_low) | at most 4 GHz | 2.8781 | 2.2905 | 3.5584 | schematic, dco bench | met on the schematic |
| Highest frequency, highest band at its highest fine code (range_high) | at least 4.8 GHz | 6.5072 | 5.2429 | 7.863 | schematic, dco bench | met on the schematic |
| Least overlap of neighbouring bands, as a share of the wider band's width (band_overlap) | at least 10 % | 55.71 | 47.65 | 60.73 | schematic, dco bench | met on the schematic |
| TDC step: span of the 31 thresholds divided by 31 (tdc_step) | 1.5 to 4.5 ps | 2.9606 | 3.9266 | 2.3559 | schematic, tdc bench | met on the schematic |
| Threshold steps that are zero or negative, over all 32 codes (tdc_monotonic) | at most 0 | 0 | 0 | 0 | schematic, tdc bench | met on the schematic |
| Threshold steps that are zero or negative, worst of 8 mismatch seeds (tdc_monotonic_mismatch) | at most 0 (stretch) | 3 | 3 | 2 | schematic, tdc_mismatch bench | missed on the schematic (stretch) |
| Worst spacing error of the eight phases, over 16 mismatch seeds (phase_spacing) | at most 4 ps | 2.0716 | 2.7902 | 1.835 | schematic, phases bench | met on the schematic |
| Lowest duty cycle of any phase, over 16 mismatch seeds (duty_low) | at least 47 % | 49.4322 | 47.9563 | 50.0288 | schematic, phases bench | met on the schematic |
| Highest duty cycle of any phase, over 16 mismatch seeds (duty_high) | at most 53 % | 51.6345 | 50.9553 | 52.0439 | schematic, phases bench | met on the schematic |
| Closed-loop -3 dB bandwidth, fractional mode at 4.625 GHz (bandwidth) | 2.4 to 3.6 MHz | 3.504 | 3.49 | 3.527 | model on schematic block fits, model bench | met on the schematic |
| Integrated rms jitter, 10 kHz to 100 MHz at 4.625 GHz (model estimate) (jitter) | at most 5 ps (stretch 3.5) | 1.468 | 1.627 | 1.485 | model on schematic block fits, model bench | met on the schematic |
| Fractional spur at 4.5078125 GHz (N = 18.03125) after the DTC gain calibration settles (spur) | at most −35 dBc (stretch −45) | −75.89 | −71.88 | −75.04 | model on schematic block fits, model bench | met on the schematic |
| Cold start from reset to lock, with band search, tuning and DTC training (startup) | at most 30 µs (stretch) | 25.012 | 28.084 | 25.432 | model on schematic block fits, model bench | met on the schematic (stretch) |
| Time to 5 ps of phase error after an integer/fractional mode switch, worst over the range (relock) | at most 2 µs | 0.652 | 1.428 | no value | model on schematic block fits, model bench | not measured |
| Closed loop reaches and holds lock on transistors (lock_typical) | at least 1 | 1 | (1) | (1) | schematic, loop bench | met on the schematic |
| Closed loop reaches and holds lock on transistors (lock) | at least 1 | 1 | 1 | 1 | schematic, loop bench | met on the schematic |
| Model against transistors on the loop's phase-step response (agreement) | at most 20 % | 1.9 | 86 | 3.9 | schematic, loop bench | missed on the schematic |
| Supply power at 4.8 GHz, loop run on transistors (power) | at most 30 mW | 3.895 | (3.300) | (4.810) | schematic, loop bench | met on the schematic |
| Failed checks of the self-checking bench around the model (logic_bench) | at most 0 | 0 | no corner | no corner | RTL, logic bench | met |
| Outputs unknown after reset, Icarus (logic_reset) | at most 0 | 0 | no corner | no corner | RTL, logic bench | met |
| Worst setup slack, slow and fast corners (setup_slack) | at least 0 ps | 123.4 | no corner | no corner | logic layout, flow bench | met |
| Worst hold slack, slow and fast corners (hold_slack) | at least 0 ps | 22.39 | no corner | no corner | logic layout, flow bench | met |
| Routing and DRC violations after the stock flow (route_violations) | at most 0 | 0 | no corner | no corner | logic layout, flow bench | met |

Made by tools/datasheet_tables.py from the fresh-clone CI run of commit 62bc441.
<!-- end of table specification -->

### Rows of the project's blocks

These are block targets of the architecture, and rows that judge a planted fault at one corner.

<!-- begin of table project, made by tools/datasheet_tables.py -->
| Row | Limit | tt | ss | ff | Source | Status in the run |
|---|---|---|---|---|---|---|
| DTC delay at code 1023 less code 0 (dtc_range) | at least 280 ps | (521.43) | (756.82) | 354.65 | schematic, the dtc bench's transfer deck run by the model bench | met on the schematic |
| Mean DTC step over the code range (dtc_step) | at most 1 ps | (0.5097) | 0.7398 | (0.3467) | schematic, the dtc bench's transfer deck run by the model bench | met on the schematic |
| Worst DTC deviation from a straight-line fit, as after gain calibration (dtc_inl) | at most 1 ps | 0.263 | 0.264 | 0.056 | schematic, the dtc bench's transfer deck run by the model bench | met on the schematic |
| START rises beyond one a reference cycle, with the code written 2.0 or 3.0 ns after each REF edge (dtc_extra_edges) | at most 0 | 0 | 0 | 0 | schematic, the dtc bench's transfer deck run by the model bench | met on the schematic |
| Starving or DAC gate off its final level at the end of the 256-cycle bias wait, in % of the final gate drive (bias_settle) | at most 1 % | 0.2449 | not run | not run | schematic, dco bench | met on the schematic |
| Starving or DAC gate off its final level at worst once BYPASS falls, in % of the final gate drive (bias_jump) | at most 1 % | 0.2469 | not run | not run | schematic, dco bench | met on the schematic |
| Fractional spur at 4.5078125 GHz after the DTC gain calibration settles, typical corner (spur_typical) | at most −35 dBc | −75.89 | (−71.88) | (−75.04) | model on schematic block fits, model bench | met on the schematic |
| Highest duty cycle of any phase over 16 mismatch seeds, typical corner (duty_high_typical) | at most 53 % | 51.6345 | (50.9553) | (52.0439) | schematic, phases bench | met on the schematic |
| Worst fractional spur over the model bench's channel set (fractions from 1/65536 to 1/64 on both sides of an integer, both ends of the range and 18.03125), the DTC gain trained at N + 33/64 and rescaled by FCW (spur_channels) | at most −35 dBc | −47.34 | −36.67 | −50.02 | model on schematic block fits, model bench | met on the schematic |
| Divisions of the wrong count, P toggled between 011 and 100 at 4.8 GHz with the logic's write timing (mmd_counts) | at most 0 | 0 | 0 | 0 | schematic, mmd bench | met on the schematic |
| MMD output to the retimer's capturing clock edge (retimer_setup) | at least 30 ps | 108.07 | 86.72 | 121.71 | schematic, mmd bench | met on the schematic |
| Retimer's previous clock edge to the MMD output (retimer_hold) | at least 30 ps | 97.78 | 117.19 | 85.49 | schematic, mmd bench | met on the schematic |
| Cells of the routed logic, without fill, decap and tap cells (logic_cells) | at most 8000 | 10603 | no corner | no corner | logic layout, flow bench | missed |
| Power of the routed logic at the typical library and 250 MHz, with the RTL testbench's switching in tracking at 18.03125 (logic_power) | at most 1.5 mW | 1.87 | no corner | no corner | logic layout, flow bench | missed |
| FINE span left on the narrower side of a mid-FINE lock point, less half the band step on that side, minus the swing of that code's frequency over -40 C, the corner's own temperature and 125 C; band nearest 4.625 GHz at FINE 128, in % of its frequency (drift_margin) | at least 0 % | 1.39 | 0.389 | 0.645 | schematic, dco bench | met on the schematic |
| Band 0 at FINE 0, highest over the corner's crossings: tt with r_scale and c_scale at 1.15 and 0.90 and at 0.85 and 1.10, ss at -40 C and with 0.85 and 0.90, ff at 125 C and 0.665 V and with 1.15 and 1.10 (range_low_crossing) | at most 4 GHz | 3.0248 | 3.0982 | 3.5795 | schematic, dco bench | met on the schematic |
| Band 31 at FINE 255, lowest over the same crossings of the corner (range_high_crossing) | at least 4.8 GHz | 6.1979 | 5.363 | 5.8756 | schematic, dco bench | met on the schematic |
| Rms jitter of the model run with the bias path's noise alone, 10 kHz to 100 MHz at 4.625 GHz (model estimate) (bias_jitter) | at most 0.7 ps | 0.964 | 1.261 | 0.811 | model on schematic block fits, model bench | missed on the schematic |
| Band 0 at FINE 0, highest over the phases bench's 16 mismatch seeds (range_low_seeds) | at most 4 GHz | 3.029 | 2.3629 | 3.8019 | schematic, phases bench | met on the schematic |
| Band 31 at FINE 255, lowest over the phases bench's 16 mismatch seeds (range_high_seeds) | at least 4.8 GHz | 6.0894 | 5.0329 | 7.2211 | schematic, phases bench | met on the schematic |

Made by tools/datasheet_tables.py from the fresh-clone CI run of commit 62bc441.
<!-- end of table project -->

### Loop on transistors

The settling run starts from preset codes with a phase error and runs for 64 reference cycles, with a behavioural oscillator and divider fitted to that corner's benches, transistor refbuf, DTC and TDC, and the RTL in d_cosim. The transistor run has every analog block on transistors, four open-loop cycles and 15 more after the loop closes, with the DTC stepping START by about 30 ps two cycles after the close. The agreement compares the two loops' moves from the edge before the step to the tenth edge after it, over the model's correction.

<!-- begin of table loop, made by tools/datasheet_tables.py -->
| Figure | tt | ss | ff |
|---|---|---|---|
| Phase error at the start of the settling run (ps) | 25.03 | 30.75 | 20.91 |
| Settling run, time to ±5 ps (ns) | 84 | 84 | 84 |
| Settling run, worst error of the last 40 cycles (ps) | 4.05 | 3.86 | 3.61 |
| Transistor run, divisions of the wrong count | 0 | 0 | 0 |
| Settling run, extra START edges | 0 | 0 | 0 |
| Transistor run, phase step from the DTC (ps) | −30.33 | −29.58 | −29.98 |
| Transistor run, first FINE correction after the step (codes) | −1.435 | −1.644 | −1.366 |
| Agreement of model and transistors on the step (%) | 1.9 | 86 | 3.9 |
| Supply power of every analog block at 4.8 GHz (mW) | 3.895 | 3.300 | 4.810 |
| Wall time of the bench (min) | 24.3 | 23.4 | 29.0 |

Made by tools/datasheet_tables.py from the fresh-clone CI run of commit 62bc441.
<!-- end of table loop -->

### Open items and studies

Every row of the specification is measured in CI. What misses a limit, and every part not yet built, stands in `signoff/pending`, which CI prints:

* The TDC under mismatch misses its stretch row (tdc_monotonic_mismatch, worst of seeds 1 to 8), which gates nothing (`doc/tdc_mismatch.rst`).
* The corner crossings (`doc/crossings.rst`, `make crossings`, outside CI) cover the dco, tdc, dtc, mmd and phases benches. The DCO's lowest frequency misses at ff, 125 C and 0.665 V (4.325 GHz), the DTC's INL at ss and −40 C (1.945 ps), and the phases bench has no figure at two crossings where two seeds cannot reach 4.8 GHz and a duty cycle of 53.67 % at one.
* With every wire load doubled (`doc/wireload.rst`, `make wireload`, outside CI) the loop misses lock at tt by its overshoot (5.27 ps against ±5), the phases' duty cycle reaches 53.54 % at ff, and three runs (loop at ss, model at ff, phases at ss) give no figure.
* The routed logic has 10,603 cells and draws 1.870 mW against the project's rows of 8,000 cells and 1.5 mW (the fresh-clone CI of commit 62bc441, extracted layout of the logic, `doc/flow.rst`). The sequencer is most of the cells, and the DTC code's product most of the power. The flow takes about 40 CPU-minutes for its rows, and the hold fault's run stops after global routing in about 4.
* The ring, its bias and the phase buffers are drawn on the kit's 20 nm gate, and the range holds on the mismatch seeds and at the crossings of its corners (rows range_low_seeds, range_high_seeds, range_low_crossing and range_high_crossing). Still open from the third design review: the bias path's jitter (bias_jitter misses 0.7 ps at every corner), the bandwidth centred at 3.0 MHz (loop_gains_centring), and the DTC, bandwidth and phase rows on mismatch seeds with the crossings and doubled wire loads run again on the final design (`doc/design_review.rst`).
* The model's agreement with the transistor loop misses at ss (agreement), where in the ten edges after the step the transistors correct about twice what the model does. The cause is not found.
* Acquisition drops its gear from x4/x16 to x2/x8 once the error rings, so the cold start locks at every corner (`doc/failures/logic-acquisition-gear-ff.md`). At ff the model's relock sweep still fails one switch, from 16 to 16.96875 (relock). In the RTL testbench two starting phases at the low end of the raw loop gain (0.041) miss the lock detector's window, a listed miss that `make test` prints.
* The DTC's rows are read from the model bench, which runs the dtc bench's transfer deck over the same codes, so CI runs the DTC transfer once a corner (`doc/model.rst`). The dtc bench stays for `signoff sim` and the crossing runs.
* The model bench's ring and DTC noise decks are still written by Python, while every other bench runs plain decks under `benches/`.

`doc/datasheet.md` describes the IP for its users, with ports, registers, sequences, every row, the phase noise by source, the estimated area (about 10,500 µm² of analog, most of it the DCO's filter capacitors, and 2,143 µm² of logic from the flow) and the power. `doc/second-loop.md` covers a second loop on the shared bias. The design failures are in `doc/failures/`, one note each.

## Set-up

On a fresh machine with the tools listed below, from the repository's root:

```
make model CORNER=tt        # the main job: block benches and the loop model at tt, cold start to lock through the logic
make test                   # the project's tests (Python measurement code, model, RTL and the cocotb twin test)
.ci/run                     # what CI runs: installs, builds, runs make test and the whole sign-off
make loop CORNER=tt         # the sign-off run of the closed loop on transistors at tt
make crossings              # dco, tdc, dtc, mmd and phases benches at the corner crossings, outside CI
make wireload               # every bench at every corner with every wire load doubled, outside CI
make area                   # estimated area of the analog blocks from their netlists
make datasheet RUN=build/signoff/rxpll/spec RUN_NAME="..."   # datasheet tables and plots from a whole run
```

Every make target that runs Python first makes `build/venv` from `requirements.txt` if it is missing (`make venv` does only that), and runs every Python command through it, the benches that `signoff` starts included. `BASE_PYTHON` names the interpreter that makes the venv (default `python3`, which must be 3.11). `.ci/run` uses the same venv and calls `make test`.

`make model CORNER=tt` measures every block at the typical corner, fits the model, and runs a cold start from reset to lock through the RTL in cocotb, the bandwidth, spur and jitter runs and the relock sweep. `make loop CORNER=tt` is the transistor loop bench, about 30 minutes at tt. `make crossings` runs thirty block bench runs, two at a time, and took 46 minutes of wall time. Its results are in `doc/crossings.rst`. `make wireload` runs the 21 runs of the wire-load study, three at a time, and `make wireload-table REFERENCE=... REFERENCE_NAME=...` writes their table into `doc/wireload.rst` against the values of a whole run. `make datasheet` writes the result tables of `doc/datasheet.md` from the spec folder of a whole sign-off run and redraws its plots from the same run, and RUN_NAME is how the datasheet names that run. Each bench can be run alone with `make BENCH CORNER=tt`, where BENCH is one of dco, tdc, dtc, mmd, phases, model, loop, logic and flow (the logic and flow benches have no corner, and the logic bench runs on the model parameter sets in `tests/cases/`).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG models of the kit, Icarus Verilog 13 with ngspice's `ivlng` co-simulation plug-in, Verilator 5, yosys with read_slang, OpenROAD and the OpenROAD-flow-scripts under `$FLOW_HOME`, the ASAP7 kit under `$PDK_ROOT`, and Python 3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb 2 from PyPI. Sign-off is the `signoff` command, which the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, and `rxpll.sp`, the top level |
| `rtl/` | The logic in SystemVerilog |
| `rxpll/` | Bench commands, block measurements (`blocks.py`) and measurement code in Python |
| `rxpll/model/` | Edge-by-edge loop model, its Python twin of the tracking logic, and the cocotb harness |
| `rxpll/noise/` | Ring impulse sensitivity, .noise at held instants, seeded noise sequences and jitter |
| `benches/` | The ngspice decks of the dco, mmd, tdc, dtc, phases and tdc_mismatch benches, a folder a bench, each run on the include its bench writes (corner header, cells' netlist, parameters and sources), the loop bench's fixtures and behavioural models, the lane sampler, and the logic bench's cases |
| `faults/` | Planted faults, each a patch that signoff applies to a copy |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, RTL testbenches in `tests/rtl/`, and the model parameter sets in `tests/cases/` |
| `doc/` | Design notes, the review table, design failures and plots |
| `flow/` | The flow's configuration, constraints and measurement script for the logic |
| `tools/` | Plot scripts, the crossing and wire-load runs and their tables, the estimated area and the datasheet's tables |
