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

Every figure below comes from a schematic simulation on the kit's transistors (no layout is extracted), run by `signoff sim signoff/rxpll.toml BENCH --corner C` with the bench and corner named in the table, and again by the whole `signoff run` in CI. Nothing here comes from the model yet.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 4.0 GHz | 3.325 | 2.923 | 3.567 | dco |
| Highest frequency (range_high) | at least 4.8 GHz | 6.788 | 5.789 | 7.296 | dco |
| Least band overlap (band_overlap) | at least 10 % | 41.9 | 31.7 | 47.4 | dco |
| Fine gain near 4.8 GHz | about 1 MHz a code | 1.31 | 1.01 | 1.38 | dco |
| TDC step (tdc_step) | 1.5 to 4.5 ps | 2.962 | 3.927 | 2.356 | tdc |
| TDC reversals (tdc_monotonic) | 0 | 0 | 0 | 0 | tdc |
| TDC clear after REF falls | 0.3 to 0.4 ns | 0.363 | 0.356 | 0.334 | tdc |
| DTC step (dtc_step, ss) | at most 1.0 ps | 0.509 | 0.739 | 0.348 | dtc |
| DTC range (dtc_range, ff) | at least 280 ps | 521 | 756 | 356 | dtc |
| DTC INL after a straight-line fit (dtc_inl) | within 1.0 ps | 0.33 | 0.87 | **1.11** | dtc |
| Wrong divider counts, P toggled 011/100 at 4.8 GHz (mmd_counts) | 0 | 0 | 0 | 0 | mmd |
| Retimer setup / hold (retimer_setup, retimer_hold) | at least 30 ps | 108 / 98 | 87 / 117 | 122 / 85 | mmd |
LOOP_ROWS

A bold figure misses its limit and stands in `signoff/pending` with its reason, as does every row of the specification that is not built yet (the phase-spacing and duty-cycle mismatch bench, the model and its rows, the logic bench and the flow). The DTC rows, the divider count and the retimer margins are the project's own rows, taken from the architecture's block targets.

## Set-up

On a fresh machine with the tools listed below, from the repository's root:

```
.ci/run                     # installs, builds, tests and runs the whole sign-off
make model CORNER=tt        # the main job: block benches and the loop model at tt, cold start to lock through the logic
make loop CORNER=tt         # the sign-off run of the closed loop on transistors at tt
make test                   # the project's tests (Python measurement code, model, RTL and the cocotb twin test)
```

`make model CORNER=tt` measures every block at the typical corner, fits the model, and runs a cold start from reset to lock through the RTL in cocotb, the bandwidth, spur and jitter runs and the relock sweep. It takes about 15 to 30 minutes on 8 cores. `make loop CORNER=tt` is the transistor loop bench, about an hour at tt. `make test` needs the Python packages of `requirements.txt` (`pip install -r requirements.txt`). Each bench can be run alone with `make BENCH CORNER=tt`, where BENCH is one of dco, tdc, dtc, mmd, model, loop and logic (the logic bench has no corner and runs on the model parameter sets in `tests/cases/`).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG models of the kit, Icarus Verilog 13 with ngspice's `ivlng` co-simulation plug-in, Verilator 5, yosys with read_slang, the ASAP7 kit under `$PDK_ROOT`, and Python 3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb 2 from PyPI. Sign-off is the `signoff` command, which the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, and `rxpll.sp`, the top level |
| `rtl/` | The logic in SystemVerilog |
| `rxpll/` | Bench commands, block measurements (`blocks.py`) and measurement code in Python |
| `rxpll/model/` | Edge-by-edge loop model, its Python twin of the tracking logic, and the cocotb harness |
| `rxpll/noise/` | Ring impulse sensitivity, .noise at held instants, seeded noise sequences and jitter |
| `benches/` | Bench fixtures, behavioural models used only by benches, and the logic bench's cases |
| `faults/` | Planted faults, each a patch that signoff applies to a copy |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, RTL testbenches in `tests/rtl/`, and the model parameter sets in `tests/cases/` |
| `doc/` | Design notes, the review table, design failures and plots |
| `tools/` | Plot scripts |
