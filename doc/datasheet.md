# rxpll datasheet

rxpll is a fractional-N digital PLL for the deserializer cluster of a switch chip, on the ASAP7 FinFET kit at 0.7 V. From a 250 MHz reference it makes eight phases of one clock between 4.0 and 4.8 GHz, and each phase drives the samplers of four lanes. The phase detector is a 2-D Vernier TDC. A DTC delays the reference by the divider's fractional phase before it reaches the TDC, so the TDC sees only the loop's own small error and the fractional spur is cancelled in time rather than filtered. The oscillator is a current-starved four-stage differential ring with five capacitor bands and an 8-bit fine current DAC. A first-order accumulator drives a TSPC multi-modulus divider, and the SystemVerilog logic closes the loop with a proportional-integral filter and learns the DTC gain by LMS.

This is a pre-layout design on predictive models. Nothing analog is drawn, so every analog figure comes from the schematic with the stated wire loads, or from the loop model whose parameters are fitted to schematic block runs.

## Block diagram

```
 REF 250 MHz -> refbuf -> dtc --START--> tdc --Q[31:0], SQ--> logic (CKL domain) <--> APB
                  |  CKL, TDC clear         ^ STOP               | BAND[4:0] FINE[7:0] CODE[9:0] P[2:0]
                  |                         |                    | ENB BYPASS
                  |          retimer <--- mmd <--AUX0            v
                  |             ^ CK <------AUX6       dco (4-stage ring) <--IB0-- bias --IB1--> second loop
                  |                                       | R0..R7
                  +--------------------------------- phasebuf x8
                                                          | PH0..PH7 -> four lanes, four samplers a phase
```

The ring's eight nodes R0 to R7 lag each other by an eighth of a period. Phase buffer k restores PHk from the complementary pair Rk and Rk+4, so the duty cycle is set by crossings. Each buffer has a second output (AUX) of the same strength. AUX0 clocks the divider, AUX6 the retimer, and the other six drive dummies of the same load.

## Operation

The output frequency is FCW times 250 MHz, with FCW from 16.0 to 19.2 in steps of 2^-16. The divider alternates N and N+1 (16/17 to 19/20) as the accumulator's carry dictates. In each reference cycle the DTC delays the reference edge by gain·(1 − r), where r is the residue of the division that ends at that edge, and the TDC measures STOP against START in 32 codes of about 3 ps. The logic samples the TDC on CKL, 2 ns after the reference edge, and writes FINE, BAND, the DTC code and the next modulus before 3 ns. The nominal loop bandwidth is 3 MHz, and the logic measures the loop gain at start-up and scales its gains to hold it over the corners.

### Start-up

Start-up begins when `start` is written in CONTROL. Every count below is in reference cycles of 4 ns.

| Step | Cycles | Time | What happens |
|---|---|---|---|
| Bias wait | 256 | 1.02 µs | ENB low, BYPASS high, fraction forced to zero at N = floor(FCW) |
| Band search | 5 steps of 273 | 5.46 µs | Binary search over BAND with FINE at mid-code, each step counting STOP over 256 cycles |
| Acquisition | at least 128 | from 0.51 µs | BYPASS low, loop on with the acquisition gear and the coarse phase, until lock |
| Loop gain | 64 trials of 14 | 3.58 µs | FINE offset by ±4 codes with the integrator held, then α and β rescaled |
| Neighbouring bands | up to 500 each | up to 2 µs each | Locks in BAND − 1 and BAND + 1 and records their FINE |
| DTC training | 2048 | 8.19 µs | Switch to N + 33/64, LMS on whenever the error is not forced |
| Upper bands | up to 500 each | up to 2 µs each | Locks in the two bands above the training band at N + 33/64 |
| Channel | one switch | as a mode switch | Switch to the channel's FCW with the DTC gain rescaled, then tracking |

The architecture gives the whole start-up 30 µs (7500 cycles), which the stretch row startup holds for the model's cold start at 18.03125. Lock is declared after 128 cycles in a row within ±2 TDC codes, and loss of lock after 16 cycles in a row at full scale or with FINE at a rail. The sticky loss-of-lock flag (pin and STATUS bit 8) is not set by the losses that start-up itself expects while it learns bands, trains the DTC and makes its own switches, so after a cold start it reads low unless the loop lost lock in tracking or in a switch from tracking.

### Mode switch

A write of FCW in tracking switches the channel, for example from integer mode at 18.0 to fractional mode at 18.5. The switch lands on one CKL edge. BAND and FINE are preset from the tuning learned at start-up, the DTC gain is rescaled by FCW_old/FCW_new, and START stays continuous. Lock drops on the edge that writes FCW, and a loss of lock before the switch lands starts band search at once. The acquisition gear and the coarse phase end after at least 64 cycles (0.26 µs), once the error has held within ±2 codes for 16 cycles in a row. Lock returns once the error has held within ±2 codes for 128 cycles in a row, so no sooner than 0.51 µs after the switch. If the error has not settled by 500 cycles (2 µs), loss of lock is raised and band search starts again. The relock row below gives the model's time to 5 ps of phase error, worst over N = 16 to 19 and fractions of 1/32, 1/2 and 31/32 in both directions.

## Pins

The analog macro (subcircuit `rxpll`) and the logic (`rxpll_logic`) are wired to each other as below. The pins that the user sees are the supplies, REF, the phases, CKL, the reset, the APB port and the status outputs.

| Pin | Direction | Width | Meaning |
|---|---|---|---|
| VDD, VSS | supply | | 0.7 V ±5 % |
| REF | in | 1 | 250 MHz reference, into the refbuf |
| IB1 | out | 1 | Second bias output, which sinks the same current as IB0 from a second loop's DCO input (see the note on a second loop) |
| PH0 to PH7 | out | 8 | Output phases, PHk lags PHk−1 by an eighth of a period, each loaded by four lane samplers |
| CKL | out | 1 | Logic clock, REF inverted by the refbuf, which also clocks the APB port |
| rst_n | in | 1 | Asynchronous reset of the logic, active low, released through two CKL flops |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB requester side, in the CKL domain |
| prdata[31:0], pready, pslverr | out | | APB completer side, `pready` always high |
| lock | out | 1 | Lock, live |
| loss_of_lock | out | 1 | Loss of lock, sticky until cleared in STATUS |
| cal_fail | out | 1 | DTC gain calibration failed, live until the next start |

| Net between macro and logic | Driven by | Width | Meaning |
|---|---|---|---|
| ENB | logic | 1 | Bias enable, active low. High turns off the bias cell and both of its outputs |
| BYPASS | logic | 1 | High shorts the DCO's bias filter resistors during the bias wait and band search |
| BAND[4:0] | logic | 5 | DCO band, a higher code is faster |
| FINE[7:0] | logic | 8 | DCO fine DAC, a higher code is faster |
| CODE[9:0] | logic | 10 | DTC code, loaded by the DTC's own register at START's rising edge |
| P[2:0] | logic | 3 | Modulus less 16, loaded by the divider's own register at its output edge |
| Q[31:0] | TDC | 32 | Latch outputs, latch 8c + k has a threshold of 4k + c TDC steps |
| SQ | TDC | 1 | STOP capture level, high once the TDC has caught STOP |
| STOP | retimer | 1 | Retimed divider output, clocks the logic's Gray counter |

## Registers

The registers sit on the APB port in the CKL domain. Addresses are byte addresses of 32-bit words. The Register map document has every field.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0b000 | `start`, `preset_mode`, `preset_lms` |
| 0x04 | FCW | RW | 18.5 (0x128000) | Channel, u5.16, 16.0 to 19.2 accepted, anything else refused with `pslverr` |
| 0x08 | ALPHA | RW | 0.200 (819) | Proportional gain, FINE codes per TDC step, u4.12 |
| 0x0C | BETA | RW | 0.0030 (197) | Integral gain, FINE codes per TDC step per cycle, u0.16 |
| 0x10 | LMS_STEP | RW | 0 | LMS step as a shift, μ = 2^−shift DTC codes |
| 0x14 | BAND | RW | 16 | BAND preset for idle and preset mode |
| 0x18 | FINE | RW | 128.0 (0x800000) | Integrator preset, u8.16 |
| 0x1C | DTC_GAIN | RW | 700.0 (179200) | DTC gain preset, codes per DCO period, u11.8 |
| 0x20 | LOOP_NOMINAL | RW | 0.288 (1180) | Loop gain for which ALPHA and BETA are written, u4.12 |
| 0x24 | STATUS | RO, W1C | 0 | Lock, cal_fail, ready, sticky loss of lock, FCW refused and cal_fail seen, sequencer state |
| 0x28 | LOOP_GAIN | RO | 0 | Measured loop gain, u4.12 |
| 0x2C | DTC_LEARNED | RO | DTC_GAIN | Present DTC gain, u11.8 |
| 0x30 | TUNING | RO | BAND, FINE | Present BAND and FINE |

## Operating range

| Quantity | Range |
|---|---|
| Supply | 0.665 to 0.735 V |
| Temperature | −40 to 125 °C |
| Reference | 250 MHz |
| Output | 4.0 to 4.8 GHz, FCW 16.0 to 19.2 |
| Load of each phase | Four lane samplers, each on its own 3 fF lane branch |
| Wire loads in simulation | 0.15 fF on a net inside a block, 1 fF on a net between blocks |
| Threshold mismatch in simulation | 25 mV for one fin at 20 nm, falling as 1/sqrt(nfin·l/20 nm) |

The corners are tt (0.7 V, 25 °C), ss (0.665 V, 125 °C, resistors 15 % high and capacitors 10 % high) and ff (0.735 V, −40 °C, resistors 15 % low and capacitors 10 % low).

## Results

The tables below come from the whole CI run of the design as it stands, the fresh-clone `.ci/run` of commit 62bc441 with an empty HOME, which took 41 minutes on 8 cores and ended SIGNOFF OPEN, with the rows that miss in `signoff/pending`. `tools/datasheet_tables.py` makes them from that run's spec folder.

Schematic figures come from the kit's transistors with the stated wire loads and no extracted layout. Model figures come from the edge-by-edge loop model, whose parameters the model bench fits to schematic block runs at the same corner. The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. A figure in parentheses was measured by the same run at a corner where its row is not judged. The last column quotes signoff's own status of the row in that run.

<!-- begin of table run, made by tools/datasheet_tables.py -->
| Check | Status | Items passed | Items not passed | Minutes |
|---|---|---|---|---|
| lock | pass | 2 of 2 | none | 0.0 |
| spec | open | 36 of 41 | relock (fail), agreement (fail), logic_cells (fail), logic_power (fail), bias_jitter (fail) | 34.8 |
| faults | pass | 4 of 4 | none | 4.1 |

Verdict of the run: OPEN.

Made by tools/datasheet_tables.py from the fresh-clone CI run of commit 62bc441.
<!-- end of table run -->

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

The TDC under mismatch (tdc_monotonic_mismatch) misses its stretch row at every corner, with reversals in the worst of seeds 1 to 8 (see the design note "TDC under mismatch"). A stretch row gates nothing. The slack and routing rows come from the flow bench, whose figures are from the routed layout of the logic (the only layout of the IP).

### Rows of the project's blocks

These are the block targets of the architecture, which the project holds as rows of its own.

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

The loop bench makes two runs at each corner, because a full lock on transistors would take hours. The settling run starts from preset codes with a phase error (the first row below) and runs for 64 reference cycles, with a behavioural oscillator and divider fitted to that corner's benches, transistor refbuf, DTC and TDC, and the RTL in d_cosim. The transistor run has every analog block on transistors and the RTL in d_cosim, starts in lock at 4.8 GHz, and steps START by about 30 ps with the DTC. The model repeats the same step from the same presets. The agreement compares the moves of the two loops from the edge before the step to the tenth edge after it, over the correction that the model has made by then.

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

![Phase error of the settling run at tt](datasheet_lock.png)

The plot shows the phase error of the settling run at tt in the loop bench of the run named above (behavioural oscillator and divider, schematic refbuf, DTC and TDC). The band is ±5 ps, and the dashed line marks the start of the last 40 cycles, over which lock is judged.

### Tuning curves

![Tuning curves at tt](datasheet_tuning.png)

Each bar spans FINE 0 to 255 in one band, from the dco bench at tt in the run named above (schematic, with the lane loads on every phase). The dashed lines are the ends of the output range.

### Jitter and phase noise by source

The model runs 100,000 reference cycles at 4.625 GHz with seeded noise sequences, once with every source and once with each source alone. Every run also carries the TDC and DAC quantization, which the run with no noise source shows on its own. The linear sum takes the same source spectra through the loop's linear transfer. The bias source is the noise of the bias cell, the starving device, the DAC and the two filter resistors, which reaches the ring through the starving device.

<!-- begin of table jitter, made by tools/datasheet_tables.py -->
| Source | tt, model run | ss, model run | ff, model run | tt, linear sum | ss, linear sum | ff, linear sum |
|---|---|---|---|---|---|---|
| All sources | 1.468 | 1.627 | 1.485 | 1.547 | 1.698 | 1.597 |
| White FM of the ring | 1.390 | 1.631 | 1.389 | 1.354 | 1.497 | 1.409 |
| Flicker FM of the ring | 0.958 | 1.363 | 0.701 | 0.289 | 0.312 | 0.242 |
| Bias and starving current, through the filter | 0.964 | 1.261 | 0.811 | 0.471 | 0.437 | 0.514 |
| Refbuf thermal jitter | 0.486 | 0.445 | 0.404 | 0.020 | 0.035 | 0.012 |
| DTC thermal jitter | 0.377 | 0.510 | 0.349 | 0.231 | 0.431 | 0.135 |
| TDC and DAC quantization | 0.485 | 0.217 | 0.414 | TDC 0.178, DAC 0.411 | TDC 0.236, DAC 0.333 | TDC 0.142, DAC 0.450 |

Every figure is in ps rms, integrated from 10 kHz to 100 MHz at 4.625 GHz.

Made by tools/datasheet_tables.py from the fresh-clone CI run of commit 62bc441.
<!-- end of table jitter -->

![Phase noise by source at tt](datasheet_phase_noise.png)

The plot is the closed-loop phase noise by source at tt from the model bench of the run named above (model, from the runs with each source alone).

### Power

The specification's power row is the supply power of every analog block at 4.8 GHz in the transistor loop run, with the lane samplers on every phase. The dco bench measures the oscillator and the phase buffers on their own supplies.

<!-- begin of table power, made by tools/datasheet_tables.py -->
| Part | tt (mW) | ss (mW) | ff (mW) | Source |
|---|---|---|---|---|
| Every analog block with the lane loads, transistor loop run | 3.895 | 3.300 | 4.810 | schematic, loop bench |
| DCO with its DAC, near 4.8 GHz | 2.8389 | 2.3735 | 3.3895 | schematic, dco bench |
| Eight phase buffers with the lane loads | 0.9310 | 0.8092 | 1.1894 | schematic, dco bench |
| Logic, estimate of the flow | 1.870 | no corner | no corner | logic layout, flow bench |

Made by tools/datasheet_tables.py from the fresh-clone CI run of commit 62bc441.
<!-- end of table power -->

### Wire-load margins

The study doubles every wire load (wire_scale = 2) and runs every bench at every corner again, which stands in for layout of the analog blocks. It has not been run on the design of the run named below, whose logic changed since, so its column reads "not yet run". The design note "Doubled wire loads" has the margins of the last study, on commits 5091639, 43852aa and 2cb9564, the runs and the causes of what missed.

<!-- begin of table wire_loads, made by tools/datasheet_tables.py -->
| Row | Limit | Loads as stated | Every load doubled |
|---|---|---|---|
| range_low | at most 4 GHz | 2.8781 (tt), 2.2905 (ss), 3.5584 (ff) | not yet run |
| range_high | at least 4.8 GHz | 6.5072 (tt), 5.2429 (ss), 7.863 (ff) | not yet run |
| band_overlap | at least 10 % | 55.71 (tt), 47.65 (ss), 60.73 (ff) | not yet run |
| tdc_step | 1.5 to 4.5 ps | 2.9606 (tt), 3.9266 (ss), 2.3559 (ff) | not yet run |
| tdc_monotonic | at most 0 | 0 (tt), 0 (ss), 0 (ff) | not yet run |
| tdc_monotonic_mismatch | at most 0 | 3 (tt), 3 (ss), 2 (ff) | not yet run |
| phase_spacing | at most 4 ps | 2.0716 (tt), 2.7902 (ss), 1.835 (ff) | not yet run |
| duty_low | at least 47 % | 49.4322 (tt), 47.9563 (ss), 50.0288 (ff) | not yet run |
| duty_high | at most 53 % | 51.6345 (tt), 50.9553 (ss), 52.0439 (ff) | not yet run |
| bandwidth | 2.4 to 3.6 MHz | 3.504 (tt), 3.49 (ss), 3.527 (ff) | not yet run |
| jitter | at most 5 ps | 1.468 (tt), 1.627 (ss), 1.485 (ff) | not yet run |
| spur | at most −35 dBc | −75.89 (tt), −71.88 (ss), −75.04 (ff) | not yet run |
| startup | at most 30 µs | 25.012 (tt), 28.084 (ss), 25.432 (ff) | not yet run |
| lock_typical | at least 1 | 1 (tt) | not yet run |
| lock | at least 1 | 1 (tt), 1 (ss), 1 (ff) | not yet run |
| agreement | at most 20 % | 1.9 (tt), 86 (ss), 3.9 (ff) | not yet run |
| power | at most 30 mW | 3.895 (tt) | not yet run |
| dtc_range | at least 280 ps | 354.65 (ff) | not yet run |
| dtc_step | at most 1 ps | 0.7398 (ss) | not yet run |
| dtc_inl | at most 1 ps | 0.263 (tt), 0.264 (ss), 0.056 (ff) | not yet run |
| dtc_extra_edges | at most 0 | 0 (tt), 0 (ss), 0 (ff) | not yet run |
| bias_settle | at most 1 % | 0.2449 (tt) | not yet run |
| bias_jump | at most 1 % | 0.2469 (tt) | not yet run |
| spur_typical | at most −35 dBc | −75.89 (tt) | not yet run |
| duty_high_typical | at most 53 % | 51.6345 (tt) | not yet run |
| spur_channels | at most −35 dBc | −47.34 (tt), −36.67 (ss), −50.02 (ff) | not yet run |
| mmd_counts | at most 0 | 0 (tt), 0 (ss), 0 (ff) | not yet run |
| retimer_setup | at least 30 ps | 108.07 (tt), 86.72 (ss), 121.71 (ff) | not yet run |
| retimer_hold | at least 30 ps | 97.78 (tt), 117.19 (ss), 85.49 (ff) | not yet run |
| drift_margin | at least 0 % | 1.39 (tt), 0.389 (ss), 0.645 (ff) | not yet run |
| range_low_crossing | at most 4 GHz | 3.0248 (tt), 3.0982 (ss), 3.5795 (ff) | not yet run |
| range_high_crossing | at least 4.8 GHz | 6.1979 (tt), 5.363 (ss), 5.8756 (ff) | not yet run |
| bias_jitter | at most 0.7 ps | 0.964 (tt), 1.261 (ss), 0.811 (ff) | not yet run |
| range_low_seeds | at most 4 GHz | 3.029 (tt), 2.3629 (ss), 3.8019 (ff) | not yet run |
| range_high_seeds | at least 4.8 GHz | 6.0894 (tt), 5.0329 (ss), 7.2211 (ff) | not yet run |

Made by tools/datasheet_tables.py from the fresh-clone CI run of commit 62bc441.
<!-- end of table wire_loads -->

### Estimated area

`tools/area.py` counts every device, capacitor and resistor of the netlists in analog/, as the top level instances them. A transistor of length l is drawn as l/20 nm gates in series, because the kit's gate length is fixed at 20 nm. The layout factor of the transistors is the ratio of cell area to counted fin area in the kit's INVx1 and DFFHQNx1 (2.50), whose devices stand alone as most of ours do. Larger cells pack tighter (BUFx24 gives 0.89), so the factor errs high for the wide ring and bias devices. The filter capacitors of the DCO (15 pF and 1.5 pF) are nearly all of the analog area, so the estimate moves almost in inverse proportion to the capacitor density that the layout reaches. The logic's line is the cell area of the placed logic without fill, decap and tap cells, as the flow bench prints it.

<!-- begin of table area, made by tools/datasheet_tables.py -->
| Block | Instances | Devices | Fins | Capacitance (pF) | Resistance (MΩ) | Transistors (µm²) | Capacitors (µm²) | Resistors (µm²) | Area (µm²) |
|---|---|---|---|---|---|---|---|---|---|
| bias | 1 | 71 | 4106 | 0.000 | 0.038 | 29.9 | 0.0 | 0.9 | 30.8 |
| dco | 1 | 131 | 13875 | 38.172 | 3.015 | 101.1 | 22903.2 | 72.4 | 23076.7 |
| phasebuf | 8 | 128 | 1776 | 0.000 | 0.000 | 12.9 | 0.0 | 0.0 | 12.9 |
| mmd | 1 | 217 | 315 | 0.000 | 0.000 | 2.3 | 0.0 | 0.0 | 2.3 |
| retimer | 1 | 15 | 28 | 0.000 | 0.000 | 0.2 | 0.0 | 0.0 | 0.2 |
| refbuf | 1 | 21 | 70 | 0.026 | 0.546 | 0.5 | 15.9 | 13.1 | 29.5 |
| dtc | 1 | 371 | 993 | 0.218 | 0.000 | 7.2 | 130.9 | 0.0 | 138.1 |
| tdc | 1 | 492 | 1096 | 0.000 | 0.000 | 8.0 | 0.0 | 0.0 | 8.0 |
| rxpll (top level) | 1 | 24 | 72 | 0.000 | 0.000 | 0.5 | 0.0 | 0.0 | 0.5 |
| Analog blocks | | | | | | | | | 23299.1 |
| Logic (cell area from the flow, flow bench of the fresh-clone CI run of commit 62bc441) | | | | | | | | | 1348.3 |
| IP | | | | | | | | | 24647.4 |

- Transistors: fins × 27 nm × (gates + 1) × 54 nm, with length / 20 nm gates in series, times a layout factor of 2.5. Fin pitch, gate pitch and gate length are the kit's (ASAP7 design rule manual, FIN.S.1, GATE.S.1 and GATE.W.1), and the factor is that of the kit's INVx1 and DFFHQNx1 cells.
- Capacitors: 2 fF/µm², times 1.2. The density is assumed (a MOM stack), because the kit has no capacitor device.
- Resistors: 1000 Ω/sq and 0.02 µm² a square, times 1.2. Both are assumed, because the kit has no resistor device.
- Not counted: 726 wire-load capacitors, which stand for routing, and 40 resistors of 10 MΩ or more, which only give a floating node its DC level for the operating point.

Made by tools/datasheet_tables.py from the netlists in analog/ of the checkout that ran it, and the flow bench of the fresh-clone CI run of commit 62bc441.
<!-- end of table area -->

## Refreshing the tables

`make datasheet RUN=build/signoff/rxpll/spec RUN_NAME="fresh-clone CI run of commit X"` makes every table above again from that run's folder and redraws the three plots from the same run. The tool fails on a missing or unreadable input, and a row that has no figure in the run reads "not yet run".
