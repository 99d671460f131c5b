Loop model
==========

The model in ``rxpll/model/`` steps the loop one event at a time: REF edges, START and STOP, the TDC's arm and clear, the logic's CKL edge and its writes, and the DCO's divider edges. Each block is described by what its own bench measured at the same corner, so the model can run the hundreds of thousands of reference cycles that the bandwidth, spur and jitter rows need, which the transistor loop never could. ``rxpll.benches.model`` measures the blocks, fits the parameters and runs the model at each corner.

Every figure of the model is a model figure. The random jitter in particular is an estimate from simulated sensitivities and device noise, since ngspice's devices are silent in a transient and it has no periodic noise analysis.

Equations
---------

REF edge *k* rises at *t*\ :sub:`k` = *k*·*T*\ :sub:`ref` (250 MHz). Everything else follows from it.

START
   START\ :sub:`k` = *t*\ :sub:`k` + *D*\ (*c*\ :sub:`k`), where *D* is the DTC's measured delay from REF at the refbuf input, INL included, and *c*\ :sub:`k` is the content of the DTC's code register. That register loads the CODE pins at START's rising edge, so the code used at edge *k*\ +1 is the one present at START\ :sub:`k`.

DCO
   The ring's phase φ (in cycles) grows at *f*\ (BAND, FINE)·*g*, where *f* is the tuning fit and *g* the relative level of the bias gates behind the filter, with d\ *g*/d\ *t* = (*g*\ :sub:`0` − *g*)/τ. The target *g*\ :sub:`0` is 1 while the bias is on (ENB low) and 0 while it is off, and τ is the filter's time constant or, with BYPASS high, the much shorter one through the bypass switches. In tracking *g* = 1. A write of BAND or FINE changes *f* at the write's own time, which is the CKL edge plus the logic's clock-to-output delay, so only the rest of the division runs at the new frequency.

Divider and STOP
   A division ends when φ reaches its end count. The MMD's output follows after *t*\ :sub:`mmd`, and at that edge its P register loads the P pins, which sets the next end count 16 + P further on. STOP rises *t*\ :sub:`ckq` after the ring has advanced *n*\ :sub:`retime` more cycles, because the retimer's clock is a phase of the ring itself.

TDC
   The capture flops are armed from *t*\ :sub:`k` + *t*\ :sub:`arm` until *t*\ :sub:`k` + *T*\ :sub:`ref`/2 + *t*\ :sub:`clear`. Latch *i* (threshold θ\ :sub:`i`, Q index 8\ *c* + *r* as in ``analog/tdc.sp``) reads 1 when START was captured and STOP either was not or came more than θ\ :sub:`i` after it. SQ is the STOP capture level. A STOP in the clear window is counted by the logic's STOP counter and not captured.

Logic
   CKL rises at *t*\ :sub:`k` + *T*\ :sub:`ref`/2 + *t*\ :sub:`ckl`, the twin takes Q, SQ and the STOP count, and its outputs reach the blocks after the logic delay.

Noise
   A DCO noise source adds its excess time *e*\ :sub:`k` at each REF edge, as a phase step of −\ *e*\ :sub:`k`·*f*·*g*. Reference and DTC noise move START.

Output
   The output's time error at each REF edge is *x*\ :sub:`k` = *t*\ :sub:`k` − φ(*t*\ :sub:`k`)·*T*\ :sub:`ref`/FCW. A late ring gives a positive *x*.

Here is one cycle at the typical corner for FCW 18.5, to give a feel for the numbers. REF rises at 0, the TDC is armed 20 ps later, and START leaves the DTC 356 to 578 ps after REF, depending on the code (0 to 436). In lock STOP follows START by the TDC's centre (51 ps). CKL rises at 2.025 ns, the writes land at 2.525 ns, in the middle of the division that ends at the next STOP, and the TDC clears at 2.363 ns. These are the tt parameters in ``tests/cases/model_tt.json``.

Parameters
----------

One corner's parameters are a ``Parameters`` dataclass, saved as JSON. ``tests/cases/model_tt.json``, ``model_ss.json`` and ``model_ff.json`` are copies of the bench's own files made by ``make model-cases``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Key
     - Meaning
     - Source
   * - ``band_coefficients``
     - Frequency of each band as a quadratic in FINE
     - Tuning points of every band at FINE 0, 128 and 255 (``rxpll.blocks.tuning_points``), ring under its lane loads
   * - ``tdc_thresholds``
     - The 32 thresholds of STOP − START, sorted
     - ``rxpll.blocks.tdc_thresholds`` (tap timing and latch bisection of the tdc bench)
   * - ``tdc_arm``, ``tdc_clear``, ``ckl_delay``
     - Arming after REF rises, clearing and CKL after REF falls
     - ``rxpll.blocks.refbuf_timing``
   * - ``dtc_delays``
     - REF to START for all 1024 codes
     - ``rxpll.blocks.dtc_transfer`` at code 0, each coarse bit alone and every fine code, added up as the dtc bench does
   * - ``mmd_delay``, ``retimer_ckq``, ``retime_periods``
     - Divider output after its last clock edge, retimer clock to STOP, ring cycles from a division's end to the capturing edge
     - ``rxpll.blocks.divider_timing`` at 4.625 GHz
   * - ``filter_tau``, ``bypass_tau``
     - Time constant of the bias filter, with BYPASS low and high
     - The filter's R and C in ``analog/dco.sp`` at the corner's r_scale and c_scale, and a 20 kΩ bypass switch
   * - ``logic_delay``
     - CKL to the logic's outputs at the blocks
     - 0.5 ns, the middle of the 2 to 3 ns write window, until the flow gives a figure
   * - ``noise``
     - What ``rxpll.noise.measure`` returned at the 4.625 GHz channel
     - Impulse sensitivity and .noise runs of the ring and bias

Note that the ring's frequency during a cold start is taken as proportional to the gate level *g*, which no bench has measured. Only the start-up figure depends on it.

Logic twin
----------

``rxpll.model.logic.Logic`` repeats the tracking logic of ``rtl/`` word for word: the accumulator one cycle ahead, the DTC code gain·(1 − r) with the gain rounded to u10.2 and (1 − r) to u1.11 (a 12 by 12 product, rounded to the nearest code and held at 1023) from the gain as it was before the edge, the decoder's count of ones less 16 held one more edge, the PI filter on u8.16 words with ALPHA in u4.12 and BETA in u0.16, its MASH 1-1 dither (cleared at a rail), and the sign-error LMS of ``dtc_cal``. ``run_on_errors`` drives it from a recorded error sequence (the decoder's output just before each CKL edge) and returns FINE, the DTC code, P, the filter word and the gain after each edge, which is what the logic bench compares with the RTL.

The LMS moves the gain by sign(*e*)·(*r̄* − *r*)·2\ :sup:`−s` codes, where *s* is ``lms_shift`` (the LMS_STEP register), *r* the residue of the division that the error measured, and *r̄* = 1/2 − lsb(*f*)/2 the exact mean of a first-order accumulator's residues at fraction *f* (1/4 at *f* = 1/2, 63/128 at 33/64). Both 2(*r̄* − *r*) and the step are formed in 1/256 of a code from the residue's top nine bits and the fraction's bits down to 1/256, and the step is shifted before its sign is applied, so it floors as the RTL's arithmetic shift does. The LMS runs only in training or, with ``lms_on`` set (CONTROL's preset_lms for the preset run), where the fraction is a nonzero multiple of 1/64, so the residue sweeps its range within 64 cycles. It holds while ``forced`` is set (the coarse phase or the acquisition gear). An update that would leave 0 to 1023 codes holds the gain and sets cal_fail, which stops the LMS outside training. A training runs even with cal_fail set, and one that ends without such an update clears it.

.. list-table::
   :header-rows: 1

   * - Register
     - Value after CKL edge *k*
   * - ``p``
     - Modulus of the division that ends at REF edge *k*\ +2
   * - ``code``
     - DTC code for REF edge *k*\ +2, taken by the DTC at START *k*\ +1
   * - ``error``
     - Sample taken at CKL edge *k*\ −1, less 16
   * - ``fine``
     - Filter output from the sample of CKL edge *k*\ −2
   * - ``gain``
     - LMS update from the same error and the residue of the division it measured (REF edge *k*\ −2)

The sequencer, the coarse phase and lock detection are not in the twin. The long runs of the model start in tracking, or in training with ``training`` set, and the logic bench runs those parts in the RTL around the model.

Runs and figures
----------------

The bench scales ALPHA and BETA as the logic's gain normalisation does: each preset (0.200 and 0.0030) is multiplied by the nominal loop gain (0.288 TDC steps per FINE code) and divided by the real one, K·T\ :sub:`ref`·T/Δ, with K and Δ from the fit at the channel. The loop gain per cycle is then G = 0.2 × 0.288 = 0.058, and the integral zero sits near 0.6 MHz. The logic measures its loop gain to about 2%, and the model takes it exactly.

Bandwidth
   Fractional mode at FCW 18.5 (4.625 GHz), without noise. REF is phase modulated with a sine of four TDC steps at 16 frequencies from 0.4 to 20 MHz, each a whole number of reference cycles long. After 1000 cycles of settling, |*H*| is the output's component over the stimulus's over eight periods. ``bandwidth_mhz`` is where |*H*| first falls through 1/√2, interpolated in log frequency. ``bandwidth_linear_mhz`` is the same point of the linear loop, as a check on both.

Spur
   FCW 18.03125 (4.5078125 GHz), the DTC gain started 10% high with the LMS on at the RTL's reset step of one code (``LMS_SHIFT`` 0). The LMS settles within about a thousand cycles at that step, so after 8192 cycles the output's time error is read over whole 32-cycle periods, and every tone of the family (7.8125 MHz and its harmonics up to 125 MHz) is taken. A time error of amplitude *a* is a phase of 2π·*f*\ :sub:`out`·*a*, whose sidebands sit at (π·*f*\ :sub:`out`·*a*)². ``spur_dbc`` is the worst tone of a run with the ring's, the bias path's and the edges' noise (2048 periods, so the noise floor per tone stays low), and ``spur_quiet_dbc`` the same without noise (256 periods). We give the noisy figure because a quiet TDC reads zero for any error under half a step, so a DTC INL of a few tenths of a ps can hide in that dead zone, while the ring's own noise dithers it as it will on silicon. ``spur_first_dbc`` is the tone at 7.8125 MHz, and ``spur_floor_dbc`` what the noise alone puts in a tone's bin beside the worst one. A spur within a few dB of the floor is the floor. The tones are read from one FFT of the window.

Spur over channels
   ``spur_channels_dbc`` is the worst tone over nine channels: 17 + 1/65536, 17 + 1/1024, 17 + 1/64 and 18 − 1/64, 18 − 1/1024, 18 − 1/65536 on both sides of an integer, 16 + 1/65536 and 19.2 at the ends of the range, and 18.03125. Each channel's DTC gain arrives as the RTL brings it. The model trains at N + 33/64 (18 + 33/64 for N = 19) for 1536 cycles, the sequencer's training length, from a gain 10% high with the LMS on from the first cycle, and the last gain word is rescaled with the sequencer's integer arithmetic, ⌊gain·FCW\ :sub:`train`/FCW\ :sub:`channel`⌋ on the u11.8 and u5.16 words. The channel then runs with the LMS on wherever the logic has it on (here at 1/64, 63/64 and 1/32). After 4096 cycles of settling the time error is read over whole residue periods, at least 8192 cycles, so one period at 1/65536 and 19.2 (65,536 cycles) and eight at 1/1024. Every multiple of *f*\ :sub:`ref` divided by the residue period is a tone of the family, down to 3.8 kHz at 1/65536.

   These runs are noiseless. At 1/65536 the family has a tone in every bin of a one-period window, and with noise the largest bin holds −34 to −35 dBc of noise alone even with an exact gain (tt parameters), so a noisy figure would measure the noise. Windows long enough to average it down would need thousands of 65,536-cycle periods. A quiet TDC can hide an error under half a step, but a gain error large enough to matter is not hidden. On the tt parameters a gain 1% high at 17 + 1/1024 gave −33.7 dBc and 2% high at 17 + 1/65536 gave −34.2 dBc, against −73 and −47 dBc with the exact gain. The bench prints each channel's worst tone, its trained and rescaled gain against the best-fit gain over the codes the channel uses, and the worst channel.

Jitter
   FCW 18.5 with the seeded noise sequences of ``rxpll.noise`` (seed 1), 100000 cycles after 1000 of settling, integrated from 10 kHz to 100 MHz. The same run is repeated with each source alone and with no noise, for the plot of phase noise by source. As a check the open-loop spectrum of each source is taken through the linear loop (``rxpll.model.linear``, with the same gains, the two-edge decoder and filter latency and the write's landing inside the division), the TDC's and the dithered FINE DAC's quantization are added, and the sum in power is integrated over the same band. The bench fails when the noisy run and that sum differ by more than a factor of 2, and prints the ratio. The TDC's 3 ps step is coarse against the noise, so the two are not expected to agree closely.

Step response
   ``rxpll.model.step_response(params, presets, code_step, cycles)`` repeats the loop bench's transistor step. The loop starts open from the presets, its starting phase is placed so that the error about CKL edge 4 is zero, the loop closes at CKL edge 4 and the DTC code is offset by ``code_step`` from CKL edge 7 on. It returns STOP − START − centre for every REF edge.

Results
-------

The starving filter of the DCO is now 1 MΩ and 15 pF (see ``doc/failures/dco-bias-filter-noise.md``), and the sequencer learns the bands that a switch walks into (``doc/failures/relock-*.md``). The table below comes from ``signoff sim signoff/rxpll.toml model``, all three corners at once with two workers each (``RXPLL_MODEL_WORKERS=2``), on that design. Every figure is a model figure from parameters fitted to schematic simulations of the blocks at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
   * - ``bandwidth_mhz``
     - 2.4 to 3.6 MHz
     - 3.528
     - 3.494
   * - ``spur_dbc``
     - at most −35 dBc
     - −70.30
     - −61.15
   * - ``jitter_ps``
     - at most 5 ps
     - 2.882
     - 2.554
   * - ``jitter_linear_ps`` (check)
     -
     - 2.985
     - 2.648
   * - ``relock_us``
     - at most 2 µs
     - 0.512
     - 1.208
   * - ``startup_us``
     - at most 30 µs (stretch)
     - 22.048
     - 24.076
   * - CPU time of the bench
     -
     - 2389 s
     - 2374 s

The ff run of this set was still in its noise measurement when this note was written. The runs of the present bench below give all three corners. The committed parameter sets in ``tests/cases/`` were made by the earlier runs further down, with the 2 MΩ filter, which changes only their filter time constants and noise entries.

Run time
~~~~~~~~

The bench runs every simulation of the corner as a job of one pool of ``RXPLL_MODEL_WORKERS`` ngspice processes (eight by default). In CI the bench runs at low priority beside the other benches, and a fault's rerun of it runs alone, where eight workers shorten it most. The DTC transfer is split into three decks of its own, each of which repeats the lead cycle, about 3% more CPU time a deck. The ring's noise measurement starts as soon as the last tuning group ends, and its jobs go ahead of the edge decks, which go ahead of the block decks still waiting. The kicks of each node run as two decks of 16 kicks side by side. The second deck starts its kicks half a cycle later, where the 17th kick of a single run would fall, so the two together visit the same 32 points of the cycle. The kick runs are the longest ring runs of the corner, and the .noise decks of the held instants follow them. Each held instant solves its operating point once and starts its nine .noise analyses from it (see the failure note on the held operating point).

A run of the bench at tt with four workers (``RXPLL_MODEL_WORKERS=4 signoff sim signoff/rxpll.toml model --corner tt``), on a machine shared with other benches, took 410 s of wall time and 1441 s of CPU time, 1354 s of it in block simulations. Its figures were the same as in the table above within their noise: 3.528 MHz, 2.884 ps, −69.37 dBc, 0.512 µs and 22.048 µs. The spur is sensitive to small changes of the noise. Rerunning the model stage on the tt parameters of the table with the ring's flicker or white level changed by 0.1% to 0.2% gave −69.62 to −70.60 dBc, against −70.30 dBc unchanged. The .noise decks of the 20 instants took 35 s of CPU time in that run, the two kick runs 313 s and the DTC decks 486 s. At ff the bench still fails on the held operating point of some instants.

The ss and ff runs of the present bench, with the phase buffers' latches held in the .noise decks, were ``signoff sim signoff/rxpll.toml model --corner ss`` with four workers beside the ff run of the first try, and ``--corner ff`` with six workers beside a tt run of the planted fault. Their figures (model figures, schematic block fits) are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
   * - ``bandwidth_mhz``
     - 3.494
     - 3.507
   * - ``spur_dbc``
     - −60.99
     - −61.16
   * - ``jitter_ps``
     - 2.552
     - 3.278
   * - ``relock_us``
     - 1.208
     - 0.564
   * - ``startup_us``
     - 24.076
     - 24.424
   * - Wall time, CPU time
     - about 11 min, 1447 s
     - about 11 min, 1999 s

At ff two of the 20 held instants needed a later start of their operating point deck (see the failure note on the held operating point), which costs about 100 s of CPU time each.

First results, with the 2 MΩ filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is a model figure, from parameters that the model bench fitted to schematic simulations of the blocks at that corner (no layout). The parameters are the committed ``tests/cases/model_CORNER.json``. The tt and ss figures come from ``python3 -m rxpll.benches.model --parameters tests/cases/model_CORNER.json --folder DIR``, which runs only the model stage of the bench with the present code, and the ff figures from the bench run itself. The bench runs themselves were ``signoff sim signoff/rxpll.toml model --corner CORNER`` with two workers (``RXPLL_MODEL_WORKERS=2``) on a shared machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``bandwidth_mhz``
     - 2.4 to 3.6 MHz
     - 3.522
     - 3.526
     - 3.490
   * - ``bandwidth_linear_mhz``
     -
     - 3.553
     - 3.553
     - 3.553
   * - ``peaking_db``
     -
     - 1.38
     - 1.34
     - 1.39
   * - ``spur_dbc`` (worst tone, with noise)
     - at most −35 dBc
     - −71.89 (23.4 MHz)
     - −61.36 (15.6 MHz)
     - −63.27 (7.8 MHz)
   * - ``spur_floor_dbc``
     -
     - −78.97
     - −74.64
     - −63.56
   * - ``spur_quiet_dbc``
     -
     - −74.27
     - −78.08
     - −72.59
   * - ``jitter_ps``
     - at most 5 ps
     - **6.786**
     - 3.807
     - **12.907**
   * - ``jitter_linear_ps``
     -
     - 6.894
     - 3.836
     - 12.997
   * - DTC gain after the LMS (codes)
     -
     - 435.88
     - 300.45
     - 639.70
   * - TDC step, DTC step (ps), fine gain (MHz a code)
     -
     - 2.961, 0.5092, 1.295
     - 3.927, 0.7387, 1.002
     - 2.356, 0.3476, 1.344

The jitter misses its limit at tt and ff, almost all of it from the bias path (6.57 of 6.79 ps at tt, 12.74 of 12.91 ps at ff), and ``doc/failures/model-jitter-bias.md`` has the breakdown. At ff the worst spur lies on the noise floor, so it is an upper bound. The tt parameters were fitted with the first merged version of ``rxpll.noise``, the ss ones with the same, and the ff ones with the version of the noise-ready tag, which changed the instants of the .noise runs. The bench printed the same figures at ss as the table. At tt the bench ran before the twin took up the decoder's extra register, and printed 3.458 MHz, −54.91 dBc and 6.422 ps.

``relock_us`` and ``startup_us`` come from the logic bench's harness (``rxpll.model.cosim``), which runs the RTL's sequencer in Verilator around this model. The first bench runs were made without it. A run of the harness's ``startup_us`` and ``relock_us`` on the tt parameters, in a scratch merge of the logic bench's branch, gave 19.3 µs for a cold start at 18.03125 and a worst relock of **2.172 µs** (17 to 17.96875), over the relock row's 2 µs. On the ss parameters the cold start took 20.4 µs, and two switches (16 to 16.96875, and 17.96875 to 17) never settled and raised loss of lock, so no relock figure was printed. Both came from the sequencer's band walk, which is mended (see the relock failure notes).

.. list-table::
   :header-rows: 1

   * - Bench run
     - Wall time
     - CPU time (bench and its simulations)
   * - tt
     - 29.7 min
     - 2344 s (2274 s in block simulations)
   * - ss
     - 22.0 min
     - 1959 s (1877 s in block simulations)
   * - ff
     - 26.5 min
     - 2534 s (2476 s in block simulations)

All three are over the 20 minutes the bench should take, because the noise measurement alone takes about 15 CPU minutes and the machine ran the other benches at the same time. With four workers the block simulations run twice as wide.

The planted fault ``faults/model_dtc_bit7_cap.patch`` halves the capacitor of the DTC's bit-7 unit. ``signoff run`` applies it to a copy and reruns the model bench for the project's row ``spur_typical``, the spur row at tt alone, so the fault costs one model bench and not three. A run of the bench at tt on a patched copy (``signoff sim signoff/rxpll.toml model --corner tt``, two workers) measured the faulted DTC at 17.0 ps of INL and printed ``spur_dbc = -26.67``, so the row fails as it should.

Tests
-----

``tests/test_model.py`` checks the twin's words against hand-worked cases (code rounding, accumulator carries, filter gains and sign, dither mean, LMS direction and size), the TDC word's bit order, a STOP in the clear window, a write in the middle of a division, the bias filter's settling, the DTC register's timing, lock from 20 ps off and the step response's sign and its halving with half the gain. ``tests/test_model_figures.py`` checks the tone, transfer, bandwidth, spur and sum readings on signals with known answers, the worst spur in both orders, and garbled input. ``tests/test_model_fit.py`` checks the fitting from block results and the copying of the cases.
