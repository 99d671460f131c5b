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

Here is one cycle at the typical corner for FCW 18.5, to give a feel for the numbers. REF rises at 0, the TDC is armed 20 ps later, and START leaves the DTC 363 to 579 ps after REF, depending on the code (0 to 424). In lock STOP follows START by the TDC's centre (51 ps). CKL rises at 2.025 ns, the writes land at 2.525 ns, in the middle of the division that ends at the next STOP, and the TDC clears at 2.363 ns. These are the tt parameters in ``tests/cases/model_tt.json``.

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
     - The dtc bench's transfer deck at code 0, each coarse bit alone and every fine code, added up as the dtc bench does (``rxpll.blocks.dtc_bench_part``)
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

Loop gains
----------

The loop is slower than its one-cycle picture. A sample taken at CKL edge *k* reaches FINE at edge *k*\ +2 (the decoder holds it one edge to line it up with the STOP count, and the filter takes one more), the write lands 2.5 ns into a division, and the ring's phase is only read at the next REF edge. ``rxpll.model.linear.LinearLoop`` counts all of it: three cycles from the sample to the first REF edge the write can move, plus the share ρ of the write's own cycle (0.37 at every corner). That is about 3.6 cycles in all, and such a delay lifts the −3 dB point of a type-II loop, because it adds peaking near crossover. The design review (case M1) puts a one-cycle loop with G = 0.058 at 2.96 MHz, while the linear loop with the real delay gives 3.55 MHz with 1.5 dB of peaking and the tone sweep 3.49 to 3.51 MHz, 2 to 3% under the bandwidth row's upper limit.

Presets of 0.172 and 0.0024 (words 703 and 160) would put the closed form at 3.0 MHz on every corner's parameter set. They lower both gains by about 15% and keep their ratio close to the present one, so the integral zero moves only from 0.6 to 0.57 MHz. The linear loop gives, for the committed parameter sets:

.. list-table::
   :header-rows: 1

   * - Presets
     - Corner
     - ALPHA, BETA words at 4.625 GHz
     - −3 dB point
     - Peaking
     - Jitter, linear sum
     - Bias path, linear
   * - 0.200, 0.0030 (819, 197)
     - tt, ss, ff
     - 583, 140; 997, 239; 448, 107
     - 3.55, 3.56, 3.55 MHz
     - 1.49 dB
     - 3.03, 2.60, 3.51 ps
     - 1.97, 1.23, 2.66 ps
   * - 0.172, 0.0024 (703, 160)
     - tt, ss, ff
     - 501, 114; 856, 194; 384, 87
     - 3.00, 3.00, 3.00 MHz
     - 1.58 dB
     - 3.33, 2.79, 3.95 ps
     - 2.27, 1.39, 3.11 ps

The RTL still runs on the old presets, because the sequencer does not tolerate lower ones yet. With 703 and 160 the RTL around the model passed the logic bench, the relock sweeps at tt, ss and ff (worst 0.65, 1.40 and 0.67 µs) and the start-up at 18.03125 (25.9, 26.7 and 29.5 µs at tt, ss and ff, against 25.3, 26.2 and 29.4 µs with the present presets), but ``tests/rtl/rxpll_logic_tb.sv`` failed to acquire from one of its eight starting phases. Every other pair we tried between 660 and 800 for ALPHA failed at least one case of that testbench, and lower BETA at 3.0 MHz made cold starts around the model lose lock soon after tracking began. The failure note on the presets for 3 MHz has the list. The acquisition runs on the raw presets with the gear, and its settling window must close within the lock detector's 500-cycle limit. With the present presets it closed after up to 496 cycles in that testbench, and the window grows as the gains fall, so the limit and the presets must be set together before the presets can move. The loop-gain measurement that follows acquisition also came out at 0.186 and 0.291 against the true 0.385 in two of those runs.

Centring also costs jitter, mostly in the bias path, so it goes together with a quieter bias path. Taking one stage out of the path from the TDC sample to FINE would help. In tracking, the count of ones could be taken from the first sample register rather than from the aligned copy, with the alignment kept for the coarse phase and the STOP count, and the LMS would then pair each error with the residue one edge later. The combinational path from a flop through the count and the filter to FINE would stay as it is. In the linear loop 703 and 160 then give 2.82 MHz at 1.51 dB, and 3.0 MHz at about the same peaking takes ALPHA 741 and BETA 180, which is 5% more proportional and 12% more integral gain than without the change.

``tests/test_model_linear.py`` holds the model's own tone sweep (``runs.bandwidth_curve``, as the bench measures it) within 5% of the closed form with the same gains on each committed parameter set. A closed form one cycle short would miss that by about 7%, which the same file checks. The three sweeps take about 4 s of CPU time.

Bandwidth
   Fractional mode at FCW 18.5 (4.625 GHz), without noise. REF is phase modulated with a sine of four TDC steps at 16 frequencies from 0.4 to 20 MHz, each a whole number of reference cycles long. After 1000 cycles of settling, |*H*| is the output's component over the stimulus's over eight periods. ``bandwidth_mhz`` is where |*H*| first falls through 1/√2, interpolated in log frequency. ``bandwidth_linear_mhz`` and ``peaking_linear_db`` are the same figures of the linear loop, as a check on both.

Spur
   FCW 18.03125 (4.5078125 GHz), the DTC gain started 10% high with the LMS on at the RTL's reset step of one code (``LMS_SHIFT`` 0). The LMS settles within about a thousand cycles at that step, so after 8192 cycles the output's time error is read over whole 32-cycle periods, and every tone of the family (7.8125 MHz and its harmonics up to 125 MHz) is taken. A time error of amplitude *a* is a phase of 2π·*f*\ :sub:`out`·*a*, whose sidebands sit at (π·*f*\ :sub:`out`·*a*)². ``spur_dbc`` is the worst tone of a run with the ring's, the bias path's and the edges' noise (2048 periods, so the noise floor per tone stays low), and ``spur_quiet_dbc`` the same without noise (256 periods). We give the noisy figure because a quiet TDC reads zero for any error under half a step, so a DTC INL of a few tenths of a ps can hide in that dead zone, while the ring's own noise dithers it as it will on silicon. ``spur_first_dbc`` is the tone at 7.8125 MHz, and ``spur_floor_dbc`` what the noise alone puts in a tone's bin beside the worst one. A spur within a few dB of the floor is the floor. The tones are read from one FFT of the window.

Spur over channels
   ``spur_channels_dbc`` is the worst tone over nine channels: 17 + 1/65536, 17 + 1/1024, 17 + 1/64 and 18 − 1/64, 18 − 1/1024, 18 − 1/65536 on both sides of an integer, 16 + 1/65536 and 19.2 at the ends of the range, and 18.03125. Each channel's DTC gain arrives as the RTL brings it. The model trains at N + 33/64 (18 + 33/64 for N = 19) for 1536 cycles, the sequencer's training length, from a gain 10% high with the LMS on from the first cycle, and the last gain word is rescaled with the sequencer's integer arithmetic, ⌊gain·FCW\ :sub:`train`/FCW\ :sub:`channel`⌋ on the u11.8 and u5.16 words. The channel then runs with the LMS on wherever the logic has it on (here at 1/64, 63/64 and 1/32). After 4096 cycles of settling the time error is read over whole residue periods, at least 4096 cycles, so one period at 1/65536 and 19.2 (65,536 cycles) and four at 1/1024. Every multiple of *f*\ :sub:`ref` divided by the residue period is a tone of the family, down to 3.8 kHz at 1/65536.

   These runs are noiseless. At 1/65536 the family has a tone in every bin of a one-period window, and with noise the largest bin holds −41 to −46 dBc of noise alone with an exact gain (tt parameters, 17 + 1/1024 and 17 + 1/65536), only a few dB under the tones that matter. Windows long enough to average the noise down would need many 65,536-cycle periods. A quiet TDC can hide an error under half a step, but a gain error large enough to matter is not hidden. On the tt parameters a gain 1% high at 17 + 1/1024 gave −35.4 dBc and 2% high at 17 + 1/65536 gave −34.3 dBc, against −57.8 and −44.6 dBc with the best-fit gain. The bench prints each channel's worst tone, its trained and rescaled gain against the best-fit gain over the codes the channel uses, and the worst channel.

Jitter
   FCW 18.5 with the seeded noise sequences of ``rxpll.noise`` (seed 1), 100000 cycles after 1000 of settling, integrated from 10 kHz to 100 MHz. The same run is repeated with each source alone and with no noise, for the plot of phase noise by source. As a check the open-loop spectrum of each source is taken through the linear loop (``rxpll.model.linear``, with the same gains, the two-edge decoder and filter latency and the write's landing inside the division), the TDC's and the dithered FINE DAC's quantization are added, and the sum in power is integrated over the same band. The bench fails when the noisy run and that sum differ by more than a factor of 2, and prints the ratio. The TDC's 3 ps step is coarse against the noise, so the two are not expected to agree closely.

   The bench prints one line a source (bias path, ring white, ring flicker, TDC quantization, FINE DAC quantization, DTC and reference), each with its model run alone and its share through the linear loop. The model's run without noise holds the TDC's and the FINE DAC's quantization together, so that figure sits on the TDC's line. ``jitter_bias_ps`` is the model run with the bias path alone, the figure the bias path's 0.7 ps budget is judged by. Note that each run alone also carries the quantization, and that a noise source small against the TDC step reads high alone, because it breaks up the quantization's pattern. The reference's run alone gives 0.875 ps at ss against 0.035 ps through the linear loop (see the table under Results).

Step response
   ``rxpll.model.step_response(params, presets, code_step, cycles)`` repeats the loop bench's transistor step. The loop starts open from the presets, its starting phase is placed so that the error about CKL edge 4 is zero, the loop closes at CKL edge 4 and the DTC code is offset by ``code_step`` from CKL edge 7 on. It returns STOP − START − centre for every REF edge.

Results
-------

The table comes from the fresh-clone CI run of commit 7e251a9, whose model bench ran each corner with its default eight workers beside the other benches. Every figure is a model figure from parameters fitted to schematic simulations of the blocks at the same corner (no layout). ``relock_us`` and ``startup_us`` come from the RTL in Verilator around the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``bandwidth_mhz``
     - 2.4 to 3.6 MHz
     - 3.504
     - 3.490
     - 3.527
   * - ``spur_dbc`` (18.03125, with noise)
     - at most −35 dBc
     - −75.89
     - −71.88
     - −75.04
   * - ``spur_floor_dbc``
     -
     - −71.09
     - −69.98
     - −71.01
   * - ``spur_channels_dbc`` (channel set, noiseless)
     - at most −35 dBc (project)
     - −47.34 (16 + 1/65536)
     - −36.67 (19.2)
     - −50.02 (19.2)
   * - Trained DTC gain against the best fit, over the set
     -
     - −0.01 to +0.11%
     - −0.08 to +0.14%
     - +0.13 to +0.19%
   * - ``jitter_ps``
     - at most 5 ps
     - 1.468
     - 1.627
     - 1.485
   * - ``jitter_linear_ps`` (check)
     -
     - 1.547
     - 1.698
     - 1.597
   * - ``relock_us``
     - at most 2 µs
     - 0.652
     - 1.428
     - no value
   * - ``startup_us``
     - at most 30 µs (stretch)
     - 25.012
     - 28.084
     - 25.432
   * - CPU time of the bench (block simulations, model runs)
     -
     - 1526.4 s (1429.2, 79.8)
     - 1565.5 s (1421.8, 62.0)
     - 1712.6 s (1640.1, 65.1)

The worst channel sits at 1/65536 above 16 at tt, with its worst tone at 7.6 kHz, and at the top of the range (19.2) at ss and ff. At ss it leaves 1.67 dB to the project's row, which is too little for mismatch and layout (see below). The channels whose LMS runs (1/64, 63/64 and 1/32) stay below −67 dBc. At ff ``relock_us`` has no value, because the sweep's switch from 16 to 16.96875 never settles (``rxpll:spec:relock`` in ``signoff/pending``). The CPU times are those of CI, where about 30 processes share 8 cores. The same bench alone at tt took 1200 to 1295 s (see Run time).

The channel set does not hold the worst channel. We ran ``runs.channel_spur`` on the fitted parameter sets of that CI run (``model_CORNER.json`` in its model folders) at ten channels from 16.2 to 19.2 (16.2, 16.6, 17.2, 17.6, 18.2, 18.6, 18.9, 19.05, 19.15 and the set's own 19.2), without noise as in the row. Every one of them has its worst tone between 42 and 214 kHz, at −35.9 to −40.7 dBc at ss (19.15 at −35.94 dBc), −41.2 to −48.8 dBc at tt and −48.5 to −55.6 dBc at ff. A fraction such as 0.2 is not a whole number of 2^-16 steps, so its word repeats only after up to 65,536 cycles, and these tones sit on that long family (3.8 kHz apart at 19.2). With the DTC's transfer made straight the tone at 19.2 and ss falls from −36.67 to −41.96 dBc, and with evenly spaced TDC thresholds to −43.21 dBc, so the steps of both feed it. We have not separated the two further, nor run these channels with the noise sources (``spur_channels_margin`` in ``signoff/pending``).

The bias path's share is judged against its 0.7 ps budget. The lines by source below come from the same run. Each entry is the model run with that source alone, then its share through the linear loop, in ps rms. The runs alone do not add in quadrature, because each of them also carries the TDC's and the DAC's quantization.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - Bias path (``jitter_bias_ps``)
     - 0.964, 0.471
     - 1.261, 0.437
     - 0.811, 0.514
   * - Ring white
     - 1.390, 1.354
     - 1.631, 1.497
     - 1.389, 1.409
   * - Ring flicker
     - 0.958, 0.289
     - 1.363, 0.312
     - 0.701, 0.242
   * - TDC quantization (the model run holds the DAC's too)
     - 0.485, 0.178
     - 0.217, 0.236
     - 0.414, 0.142
   * - FINE DAC quantization
     - 0.411 (linear)
     - 0.333 (linear)
     - 0.450 (linear)
   * - DTC
     - 0.377, 0.231
     - 0.510, 0.431
     - 0.349, 0.135
   * - Reference
     - 0.486, 0.020
     - 0.445, 0.035
     - 0.404, 0.012
   * - All sources (``jitter_ps``, ``jitter_linear_ps``)
     - 1.468, 1.547
     - 1.627, 1.698
     - 1.485, 1.597

The ring's white noise is the largest source at every corner. The bias path misses its budget in its model run alone (0.811 to 1.261 ps), while its share through the linear loop is 0.44 to 0.51 ps.

Run time
~~~~~~~~

The bench runs every simulation of the corner as a job of one pool of ``RXPLL_MODEL_WORKERS`` ngspice processes (eight by default, and CI sets no other value). The bench lowers its own priority and that of every simulation it starts to niceness 10 (``rxpll.spice.background``), so the loop bench keeps its cores. The configuration itself sets no priority. The ring's seed operating points (code 0 and every bit set) run first and once a corner, and every tuning group and ring deck starts from them. The DTC transfer is split into three decks of its own, each of which repeats the start before the first REF edge and the lead cycle. The ring's noise measurement starts as soon as the last tuning group ends, and its jobs go ahead of the edge decks, which go ahead of the block decks still waiting. The kicks of each node run as two decks of 16 kicks side by side. The second deck starts its kicks half a cycle later, where the 17th kick of a single run would fall, so the two together visit the same 32 points of the cycle. The kick runs are the longest ring runs of the corner, and the .noise decks of the held instants follow them. Each held instant solves its operating point once and starts its nine .noise analyses from it (see the failure note on the held operating point).

The model runs after the block simulations take about a tenth of the bench's CPU time. The channel set adds four trainings of 1536 cycles (one for each training FCW, shared by the channels that use it) and nine channel runs of 8192 to 69,632 cycles. The bench pays for them inside its model runs. The spur runs settle for 8192 cycles instead of 30,000, since the LMS now steps by whole codes, the runs with one noise source alone, which feed the plot by source, their own printed lines and ``jitter_bias_ps``, take 62,500 cycles instead of 100,000 (the noisy run of the jitter figure keeps its 100,000), and the TDC's latch word is found by bisection of the sorted thresholds instead of a loop over all 32, which gives the same words. Run one after another in one process on the tt parameters, the model runs other than the RTL's (bandwidth, both spur runs and the eight jitter runs) took 30.2 s of CPU time with the code of commit 6c8162a, and 29.5 s with the present code, 10.6 s of it in the channel set.

Where the CPU time goes
~~~~~~~~~~~~~~~~~~~~~~~

We timed every ngspice process of one bench run (``signoff sim signoff/rxpll.toml model --corner tt`` with two workers on commit 6afb6d6, schematic), reading each process's own CPU time when it ended through a wrapper kept outside the project. The bench printed 1201.7 s in all, 1112.5 s of it in the block measurements and 89.1 s in the model runs. The machine ran other benches at the same time, with a load average of 12 to 17 on eight cores.

.. list-table::
   :header-rows: 1

   * - Measurement
     - Decks
     - CPU time
     - Share of the bench
   * - DTC transfer, 37 codes
     - 3
     - 498.7 s
     - 41.5%
   * - Ring kicks, two nodes
     - 4
     - 206.3 s
     - 17.2%
   * - Tuning points, 96 codes and the seed operating points
     - 108
     - 157.4 s
     - 13.1%
   * - Edge noise of refbuf and the DTC stages
     - 45
     - 102.0 s
     - 8.5%
   * - TDC thresholds
     - 12
     - 58.3 s
     - 4.9%
   * - Divider and retimer
     - 1
     - 42.7 s
     - 3.6%
   * - Ring .noise at 20 held instants, with their operating points
     - 40
     - 27.1 s
     - 2.3%
   * - Ring start, snapshot and refbuf timing
     - 7
     - 8.5 s
     - 0.7%
   * - Python between the decks (fit, noise spectra)
     -
     - 11.5 s
     - 1.0%
   * - Model runs, the RTL's relock and start-up in Verilator included
     -
     - 89.1 s
     - 7.4%

The model runs are the bench's own work, and the RTL's two cases took about 50 s of them (relock and start-up measured on their own at ss) while each had its own Verilator build of the same RTL, about 21 s of CPU time a build. They now run side by side on one build, and at tt the build and both cases took 37.2 s together (both cases called by hand on one build with the code of commit 8b7a1f9 and the parameters of the first run on commit fce6e63 below). The Python runs take about 30 s, a third of it in the channel set, and none of them runs longer than its figure needs, since the channel windows are whole residue periods and the jitter run keeps the 100,000 cycles it must have.

The DTC transfer costs about 12.5 s of CPU time a code, because each code is a whole 4 ns reference cycle at the dtc bench's 2 ps step with a tight tolerance, while START leaves the chain within 0.6 ns of REF. Splitting the codes into two decks instead of three saves one start and one lead cycle, 6.5 of 167.5 ns of simulated time. A run at tt with two decks (the same command on commit 656b71a, which had ``DTC_PARTS`` 2) took 486.7 s for the transfer against 498.7 s, but the delays of the codes moved by up to 50 fs (13 fs rms), the spur from −72.49 to −71.72 dBc and the bandwidth from 3.495 to 3.508 MHz, so the bench keeps three decks. The same run took 1200.8 s in all, which shows how little a cut of that size means against the load's own spread: between two runs of identical decks the tuning points differed by 17% and the edge decks by 15%.

A cut of a quarter is not in the bench's own hands. The blocks it measures are the dtc, tdc, mmd and noise modules' decks, and every deck's settings hold figures that the rows use. The largest saving would come from a DTC transfer with a 2 ns reference period for the model's codes, which would about halve its 500 s, with the code writes moved inside the shorter cycle. The dtc bench's own transfer must keep the 4 ns cycle and its 2.0 and 3.0 ns writes.

We took out the runs that only repeated others with the same inputs. The seed operating points are found once for each header, netlist and supply, so 4 decks run where the three tuning groups and the ring's start ran 16, which saves about 9 s at tt (3.1 s for the four decks, each run by hand). Both RTL cases run on one Verilator build, which saves one build of about 21 s. The drift with temperature takes its point at the corner's own temperature from the ring's period run of the noise measurement, because that is the same tuning deck at the same code. Run under the drift's header, which includes the corner's header and sets its temperature again, the deck wrote the same waveform to the last digit at tt, so the drift now runs only at the other two temperatures and saves five decks (about 4.5 s). The dco bench found the same at ss and ff (Oscillator bench, section Settings away from the corner).

.. list-table::
   :header-rows: 1

   * - Commit
     - Block measurements
     - Model runs
     - Bench in all
   * - fce6e63 (before)
     - 1199.9 s, 1187.0 s
     - 77.6 s, 89.2 s
     - 1293.6 s, 1294.9 s
   * - 8b7a1f9 (after)
     - 1123.7 s, 1201.4 s
     - 66.3 s, 63.7 s
     - 1200.5 s, 1277.3 s

Each commit ran twice with ``RXPLL_MODEL_WORKERS=3 signoff sim signoff/rxpll.toml model --corner tt`` (schematic, the model figures from it) on a machine shared with other benches, with a load average of 1 to 6. Every figure line and the parameter set came out the same to the last digit in all four runs. The cut we expect is about 35 s a corner, or 2.7%. The model runs show it (about 18 s less), but the block measurements of two runs of the same decks on commit 8b7a1f9 differed by 78 s, so one run at each commit cannot show the 9 s of the seeds.

Three other repeats stay. The kicks keep two decks a node. One deck a node, run by hand at tt from the same seeds, took 125.6 and 123.0 s of CPU time for R0 and VR against 114.4 and 112.8 s for the two decks, so the second half of a long run costs more than a deck of its own. It also puts the kicks of the second half up to 0.077 of a cycle away from the two decks' points, since the earlier kicks have moved the ring's phase, and that changed R0's rms sensitivity by 0.6% and its interpolated curve by up to 13% of the curve's peak. The snapshot deck repeats the R0 kick deck up to its first kick, sample for sample, for about 4 s. We tried to take it from the kick deck by stopping the transient at the first kick and resuming it, but the resumed run took other time steps from the stop on, so the snapshot stays a deck of its own. A ``.save`` of only the written vectors gave the kick deck the same waveform and no saving (59.1 against 57.9 s).

The DTC's rows (``dtc_range``, ``dtc_step``, ``dtc_inl`` and ``dtc_extra_edges``) are read from this bench, because it already runs the dtc bench's transfer deck at every corner. Its three decks take the dtc bench's 40 codes, with the three full codes that check the sum at the end of the last deck, so the 37 codes the model uses run in the same cycles as before. Only the last of them moved, by 2.8 fs at tt, because its cycle now holds the write of the next code (``signoff sim`` of this bench at tt on commit a042c87 and on the change). The spur printed −75.89 dBc against −73.67 dBc, which is the spread that any change of a few fs gives this figure. CI therefore runs the DTC transfer once a corner instead of twice. In the fresh-clone CI of commit 6ceb1c9 the dtc bench took 405, 377 and 460 s of CPU at tt, ss and ff, against about 12.5 s a code for the three codes added here. The dtc bench itself stays for ``signoff sim`` and the crossing runs, and signoff runs no bench that no row reads.

A longer maximum step in the DTC transfer does not pay. On the first of the three decks at tt (commit a042c87, the deck run by hand with only the step changed), 5 ps and 10 ps steps took 213 and 191 s of CPU against 314 s for the unchanged deck run the same way, on a machine loaded with other runs, but moved the delays by up to 266 and 319 fs, and by 173 and 163 fs once the common shift is taken out, against the 50 fs the bench allows between repeats. The same deck with ``.options klu`` took 329 s and moved no delay by more than 0.6 fs.

Planted fault
~~~~~~~~~~~~~

The planted fault ``faults/model_dtc_bit7_cap.patch`` halves the capacitor of the DTC's bit-7 unit. ``signoff run`` applies it to a copy and reruns the model bench for the project's row ``spur_typical``, the spur row at tt alone, so the fault costs one model bench and not three. A run of the bench at tt on a patched copy (``signoff sim signoff/rxpll.toml model --corner tt``, two workers) measured the faulted DTC at 17.0 ps of INL and printed ``spur_dbc = -26.67``, so the row fails as it should.

Tests
-----

``tests/test_model.py`` checks the twin's words against hand-worked cases (code rounding of both operands, accumulator carries, filter gains and sign, dither mean, the LMS step against known answers at three fractions and two shifts, its gate, cal_fail and training, and its direction), the TDC word's bit order, a STOP in the clear window, a write in the middle of a division, the bias filter's settling, the DTC register's timing, lock from 20 ps off and the step response's sign and its halving with half the gain. ``tests/test_model_channels.py`` holds the training and the rescale on the tt parameters. The gain trained at N + 33/64 from 10% high or low and rescaled lands within 0.5% of the best-fit gain at 16 + 1/65536, 17 + 1/1024, 18 − 1/65536 and 19.2, while training at N + 1/2 misses that at 17 + 1/65536. From a gain 2% high or low the runs at 18 + 1/65536, 16/65536, 64/65536 and 512/65536 (residue periods of 65,536 down to 128 cycles) leave the gain word exactly where it was for 16,384 cycles, and at 18 + 1/64 the LMS pulls it within 0.5%. The same file checks the channel windows, the worst channel in both orders and on garbled input, and that a gain 2% off at 18 − 1/1024 raises the channel's spur by more than 10 dB. ``tests/test_model_linear.py`` checks the linear loop's bandwidth and peaking on first- and second-order transfers with known answers, and the model's tone sweep against the closed form as described under Loop gains. ``tests/test_model_bench.py`` checks the jitter lines by source and fails on a missing source. ``tests/test_model_figures.py`` checks the tone, transfer, bandwidth, spur and sum readings on signals with known answers, the worst spur in both orders, and garbled input. ``tests/test_model_fit.py`` checks the fitting from block results and the copying of the cases. The twin test in ``tests/test_logic.py`` runs the RTL in Icarus on errors recorded from the model at 18 + 1/1024 (LMS off) and 18.03125 (LMS on) and compares FINE, the DTC code and P in every cycle. The same file checks that the RTL cases run on a shared build without a build of their own, and that a run which leaves no result fails. The drift test in ``tests/test_model.py`` takes a ring 1e-4 faster a degree and checks that the corner's own point comes from the ring's period run only where its code, supply and temperature match, and that a garbled ring frequency fails. ``tests/test_dco.py`` checks that three tuning folders started at once find the seeds only once.
