Phases bench
============

The eight phases PH0 to PH7 clock the samplers of four lanes, so their spacing and duty cycle matter as much as the frequency. The phases bench runs the bias cell, the DCO and the eight phase buffers at 4.8 GHz with threshold mismatch on every device of the IP, over 16 fixed seeds, and judges the rows phase_spacing, duty_low and duty_high. It also runs every seed at both ends of the tuning range, so that range_low and range_high can be held on mismatch seeds as well. Nothing is trimmed, since the IP has no spacing or duty trim. Every figure on this page is a schematic figure, from the kit's transistors with the stated wire loads (no layout is extracted).

The circuit
-----------

The deck is ``benches/phases/phases.sp``, a plain ngspice deck. It holds the same circuit as the oscillator fixture of the dco bench:

- the bias cell, enabled, with IB1 into the stand-in of a second DCO's input (``benches/dco_input.sp``);
- the DCO with BYPASS low, as in tracking, and BAND and FINE from DC levels through 1 kΩ;
- eight phase buffers, buffer k on Rk and Rk+4, so OUTk is in phase with Rk;
- four lane samplers (``benches/sampler.sp``) on every OUT, each with its own c_lane;
- on every AUX, an inverter the size of the divider and retimer clock inputs.

Every net between blocks carries c_block, and every supply has its own source. The operating point leaves the ring near its metastable point, and a 10 fC kick on R0 starts it. A 1 fC kick was enough for the first buffers, but under the 40-fin input pairs the ring took up to 0.5 ns to grow at the lowest code. The ring then settles within a quarter of a nanosecond: at ff, seed 16, a 1 ps run gave spacing errors within 0.003 ps of each other in windows from 0.25, 0.35 and 0.8 ns.

The phase buffer
----------------

Each buffer (``analog/phasebuf.sp``) compares Rk with Rk+4 in an input pair whose drains A and B are held complementary by a crossing latch, and drives OUT from B and AUX from A through two inverters each. Every device is a single 20 nm device, because ASAP7 draws one gate length and the buffer must stay fast. The input pair and the latch were sized on this bench.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - Reason
   * - xpa, xpb (input PMOS, RVT)
     - 9
     - The PMOS share sets the input threshold and so the duty cycle, 0.2 to 0.35 % a fin. 9 fins centre the duty between ss and ff.
   * - xna, xnb (input NMOS, SLVT)
     - 40
     - Puts the threshold near the middle of the ring's swing (0 to about 0.45 V), with an offset sigma of 4.0 mV.
   * - xpka, xnka, xpkb, xnkb (latch)
     - 8
     - Holds A and B complementary, while the input pair still flips it.

The drivers are unchanged (OUT pull-up 16 fins, pull-down 12). At 20 nm each device draws vt_sigma/sqrt(nfin), so the input PMOS has 8.3 mV. The trial sizes and their figures are in the failure note on the redraw at 20 nm. ``tests/test_gate_length.py`` fails on any transistor of a netlist, a deck or a deck written by Python that is not drawn at 20 nm.

Mismatch and seeds
------------------

Every device wrapper of ``analog/devices.inc`` takes its delvtrand from ``agauss`` with a sigma of vt_sigma/sqrt(nfin·l/20 nm), times the parameter ``mismatch``, which the cells' netlist sets to 0. The deck sets ``mismatch=1`` after the netlist, and the later line wins. The fixture devices (samplers, AUX loads and the IB1 stand-in) sit in subcircuits that set ``mismatch=0`` for themselves, so only the IP's devices draw an offset.

For each run the bench writes ``run.inc`` into the run's folder: the seed, the corner header, the cells' netlist, the code levels, the time step and stop time, and a ``.nodeset`` from the operating point without mismatch. The deck's ``.include "run.inc"`` finds it there, because ngspice looks in its working folder first. The corner header from signoff carries ``.option seed=1``, and ngspice keeps the first seed it reads, so ``run.inc`` puts ``.option seed=N`` ahead of the header. Seeds 1 to 16 run, one ngspice process each, at most four at once or as many as ``RXPLL_PHASES_WORKERS`` sets.

A seed gives the same unit draws at every corner and whatever the codes. For example, seed 5 draws 0.947 mV on the DCO's starving device and −4.09 mV on the input PMOS of buffer 0 at tt and at ss alike. Each run prints the offsets of five IP devices and two fixture devices, and the bench stops with an error unless all five are drawn, both fixture offsets are zero, every run of a seed repeats its first run's offsets exactly, and no two seeds are alike. An early version of the deck, run twice with seed 1 at tt, gave byte-identical waveform files, and seed 2 gave other offsets and another waveform. A seed can sit so far from the ``.nodeset`` that its operating point is lost, as four seeds at ss and -40 C were. Such a run is made once more without the ``.nodeset`` and logs to ``phases_retry.log``.

Bringing each seed to 4.8 GHz
-----------------------------

Mismatch moves the ring away from 4.8 GHz, mostly through the bias current. In a real part the loop retunes BAND and FINE, so the bench does the same for each seed. It first finds the 4.8 GHz code without mismatch from seven or eight short tuning decks of the dco bench's fixture, after the four operating-point decks that start them: bands 8, 16 and 24 at FINE 128, FINE 0, 128 and 255 in the band nearest 4.8 GHz, then the code that this fit gives and one correction from its own frequency. At tt that is BAND 22, FINE 119 (4.799 GHz).

Each seed then runs a 0.6 ns probe at that code. The fit, scaled by the probe's frequency, gives the code for 4.8 GHz, and a full run of 1.1 ns is made there. A full run counts when its frequency is within 1% of 4.8 GHz, and otherwise the fit is scaled again, for at most three full runs. A seed whose band step differs from the fit's can jump between two bands on each correction, so a seed still outside the window then gets two more runs in the band of its run nearest 4.8 GHz, with FINE moved along the fit's slope. A seed that no code or five runs bring within 1% is listed as a miss, and the bench then prints no figure and fails. The probe only steers the code into the window, so its drift limit is the window's 1%, while the full runs are held to 0.2%. The probes take a 4 ps step, and the full runs 3 ps, because at 4 ps a spacing moved by up to 0.18 ps against a 1 ps run, and at 3 ps by 0.04 ps.

The spread of the first probes is given with the results. With the first bias cell some seeds ran at about half speed, so slow that even the top code would stay near 3.4 GHz (see the failure note on the bias mismatch).

Measurement
-----------

Each full run is measured from 0.25 ns to its end, which holds four periods at 4.75 GHz and so at least three whole periods. Every OUT is cut at mid-rail, VDD/2 of the corner.

- The period T is the mean rising-edge period of the eight phases. The run is refused when a phase's period or the mean period of the window's second half is off by more than 0.2%.
- The spacing error of OUTk is the mean time from each rising edge of OUTk to the next rising edge of OUTk+1, less T/8, for k from 0 to 7, with OUT7 followed by OUT0. This is the ring order, in which the lanes use the phases. Rising edges are taken because the samplers fire on them.
- The duty cycle of OUTk is the mean share of each whole period, rising edge to rising edge, that OUTk is above mid-rail. A period without exactly one falling edge is refused.

A late phase shows as a positive error before it and a negative error after it, and the eight errors of a run add up to zero. The figures are the largest spacing error of either sign and the lowest and highest duty cycle over all phases of all 16 seeds. The bench prints one line per seed, with its codes, its frequency, its worst spacing with the pair, its duty range with the phases, and MISS with the row for a seed that misses a limit. Such a seed stays in the figures.

Range on the seeds
------------------

After its 4.8 GHz runs each seed runs once at BAND 0, FINE 0 and once at BAND 31, FINE 255, with the 4 ps step and the 0.7 ns of the dco bench's tuning decks. The frequency is read from the eight ring nodes over the last 0.45 ns, as in those decks, because the buffers' sharp edges leave too few points at a 4 ps step. At ff, a trial that read OUT instead saw its period drift by 0.2 to 0.4 % between the window's halves. A run whose window shows no clean, settled ring is made once more and measured from 0.95 ns, over 0.45 ns or, for a ring too slow for that window, over three periods of every phase with a fifth to spare, as in the tuning decks. Each run must draw the offsets of the seed's probe.

The bench prints the highest low end over the seeds as ``f_low_seeds_ghz`` and the lowest high end as ``f_high_seeds_ghz``, with the seed that gave each. Those are the worst seeds for range_low (at most 4.0 GHz) and range_high (at least 4.8 GHz). The two runs add 1.4 ns of simulated time at a 4 ps step to every seed, and a rerun where one is needed, next to its 0.6 ns probe at 4 ps and its one or two 1.1 ns runs at 3 ps.

Results
-------

Every figure below comes from ``signoff sim signoff/rxpll.toml phases --corner C`` with ``RXPLL_PHASES_WORKERS=2``, schematic, one corner at a time, on the circuits of commit 20e6472: the buffers and the ring both drawn at 20 nm. The machine was shared with other benches at a load average of 10 to 17 on its 8 cores, which slows every process and adds to its CPU time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spacing error (phase_spacing, at most 4 ps)
     - Lowest duty (duty_low, at least 47 %)
     - Highest duty (duty_high, at most 53 %)
     - Highest low end (range_low, at most 4.0 GHz)
     - Lowest high end (range_high, at least 4.8 GHz)
     - CPU
   * - tt
     - 2.07 ps, seed 10, OUT7 to OUT0
     - 49.39 %, seed 14, OUT5
     - 51.64 %, seed 8, OUT2
     - 3.023 GHz, seed 1
     - 6.227 GHz, seed 3
     - 201 s
   * - ss
     - 2.79 ps, seed 10, OUT7 to OUT0
     - 47.97 %, seed 4, OUT7
     - 50.95 %, seed 8, OUT2
     - 2.360 GHz, seed 1
     - 5.098 GHz, seed 3
     - 303 s
   * - ff
     - 1.84 ps, seed 14, OUT5 to OUT6
     - 50.03 %, seed 16, OUT1
     - 52.04 %, seed 8, OUT2
     - 3.795 GHz, seed 1
     - 7.439 GHz, seed 12
     - 289 s

Every row is met at every corner. The spacing error stays below 2.8 ps, and the duty cycle keeps 0.97 % to its lower limit at ss and 0.96 % to its upper limit at ff, so it just misses a range of 48 to 52 % at ss. Without mismatch the ring needs BAND 22, FINE 119 for 4.8 GHz at tt, BAND 29 at ss and BAND 13 at ff, and the first probes ran at 4.56 to 4.96 GHz at tt, 4.65 to 4.88 GHz at ss and 4.51 to 5.02 GHz at ff. At ss the lowest code runs near 2.4 GHz, so every seed's first range run was too short and was made again.

On the ring drawn at 40 nm, with 12 PMOS fins in the buffers' input pair (commit d471edf), the same bench gave spacing errors of 2.18, 2.38 and 2.18 ps and duty cycles of 49.23 to 51.48 %, 47.56 to 50.25 % and 50.01 to 52.50 % at tt, ss and ff. Its highest low ends were 3.458, 3.044 and 3.765 GHz and its lowest high ends 5.803, 5.320 and 5.841 GHz.

Planted fault
-------------

``faults/phasebuf-out-pulldown.patch`` gives the OUT pull-down of the phase buffer (xno) 6 fins instead of 12. OUT then falls more slowly than it rises, and its falling crossing comes late. ``signoff run`` applies it to a copy and reruns the phases bench at tt for duty_high_typical. On a patched copy of commit 13b4056 (buffers and ring drawn at 20 nm), ``signoff sim signoff/rxpll.toml phases --corner tt`` printed ``duty_max_pct = 59.499``, so the row fails, while the spacing error stayed at 2.08 ps. Before the redraw (commit 25cb933) the patched bench printed 59.6515 at tt, 64.7395 at ss and 57.8552 at ff.
