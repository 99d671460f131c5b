Design review findings
======================

The plan was reviewed before design began, and a second set of cases came from a later reading of the plan and the specification. Each finding below held for the plan. The fix is now part of the design, and the last column names the test or run that covers it. Where that cover belongs to a part that is not built yet, the row says so, and the part's rule is written into its description in ``doc/logic.rst`` and the case stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At FCW 19.2 the divider's last cells read P[2] up to 14 DCO periods before its output, while the logic writes P 2.0 to 3.0 ns after REF rises. The 20-cycle ran as 16 and the next 19-cycle as 23.
     - serious
     - The MMD holds P in its own register, loaded by its output edge. The accumulator runs one cycle ahead and the DTC code is pipelined to match. Every d_cosim bridge delay is set near 10 ps.
     - MMD bench toggling P between 011 and 100 at 4.8 GHz with the logic's write timing (``count_errors``). Loop bench transistor run, count of every division at FCW 19.2.
   * - R2
     - DTC code = gain·r delays START by the same amount that the divider edge is early, so FCW 18.25 swings by 329 ps and the LMS rails.
     - serious
     - DTC code = gain·(1 − r). The LMS update, when it is built, is gain += μ·sign(e)·(1/2 − r).
     - RTL test of the DTC code against gain·(1 − r). The LMS case at f = 1/4 comes with the LMS.
   * - R3
     - G = 0.072 gave a 3.7 to 3.9 MHz bandwidth at tt, and the corners spread it from 2.2 to 4.8 MHz.
     - serious
     - G is set near 0.06 for the real −3 dB point, and the logic will normalise by the loop gain measured in TDC steps per FINE code.
     - Loop filter RTL test (proportional and integral gains as set). Bandwidth row and the normalisation come with the model and the sequencer.
   * - R4
     - Switching 17 to 17.875 needs about 220 FINE codes and an unmeasured band step, so FINE railed and relock took 2.8 µs.
     - serious
     - Start-up learns K and the FINE offsets of neighbouring bands in closed loop and trains the DTC gain at a fraction of 1/2. A switch presets BAND and FINE from that table and keeps START continuous.
     - Relock row, which comes with the model and the sequencer.
   * - R5
     - A signed 5-bit error wrapped +16 to −16, and a STOP lost in the clear window read as late.
     - serious
     - A 6-bit error saturating at ±16 and a flag for a STOP that was never captured. The count difference overrides the TDC during acquisition.
     - RTL decoder tests with all ones, all zeros and bubbles. The override comes with the coarse phase.
   * - R6
     - Rounding FINE turned the TDC's ±1-step pattern into whole-code toggles locked to the fractional pattern (−30 to −33 dBc).
     - serious
     - FINE is dithered by a second-order ΣΔ of the integrator's fraction, and the DTC's INL after calibration is held within ±1 ps.
     - Loop filter RTL test of the dither average. DTC bench INL. The spur row comes with the model.
   * - R7
     - The planned benches cost 700 to 2700 CPU minutes, beyond CI's budget.
     - serious
     - TDC thresholds come from one conversion that times every tap plus parallel bisection of the latch offsets. The settling run uses an event-driven oscillator and divider.
     - Every bench prints its CPU time in its log.
   * - R8
     - Bias current noise reached the ring through the starving device and the DAC, worth 3.6 to 6 ps rms.
     - moderate
     - An RC low-pass well below 1 MHz filters the starving and DAC gate bias.
     - Part of the DCO. The jitter row by source comes with the model.
   * - R9
     - The DTC step moves 2.27 times from ff to ss, so 10 bits could not give 300 ps at ff with 0.6 ps at ss.
     - serious
     - Range at least 280 ps at ff and step at most 1.0 ps at ss.
     - DTC bench rows ``dtc_range`` and ``dtc_step``.
   * - R10
     - With τx = 8Δ and τy = 7Δ the fold step 7τy − 6τx vanished at a 2% drift of τy/τx.
     - serious
     - τx = 4Δ and τy = 3Δ, 11 X taps and 4 Y taps, so the fold step 3τy − 2τx keeps 0.55Δ at a 5% drift.
     - ``tdc_monotonic`` at every corner.
   * - R11
     - A clear 0.2 ns after REF falls left about 30 ps of hold at ss.
     - minor
     - The clear comes 0.3 to 0.4 ns after REF falls.
     - TDC bench prints the refbuf's clear delay. The flow's hold slack comes with the flow.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - After band search a STOP that falls in the TDC's clear window is lost and reads as late, while the sampled count difference is zero. The loop then hunts around 2 ns early and never locks for about half of all starting phases.
     - serious
     - When the count difference is zero and the STOP-missing flag is set, the coarse phase forces full scale early. The flag is taken from the same synchronised count sample as the difference.
     - Not built yet (coarse phase). A logic bench sweep of the starting phase over a whole reference period comes with it.
   * - S2
     - The bias filter's time constant is at least 1.6 µs, so after the 256-cycle bias wait the gate bias has made at most 47% of its move and band search picks a band that is far too fast once it settles.
     - serious
     - The sequencer bypasses the filter resistor during the bias wait, and the model's cold start includes the filter's settling.
     - Not built yet (sequencer). A bias and DCO start-up transient comes with it.
   * - S3
     - After a mode switch with stale tuning FINE rails and the error never comes within 4 codes, so loss of lock is blanked for ever.
     - serious
     - Lock is deasserted when a switch begins, and the blanking ends after 500 reference cycles (2 µs). On timeout loss of lock is reported and band search restarts.
     - Not built yet (lock detection and mode switch). A logic bench case with a deliberately wrong preset comes with it.
   * - S4
     - At FCW = 17 + 1/65536 the residue moves by 0.11 in the whole start-up, so the LMS learns nothing and a 30% gain error gives a 70 ps START jump at the wrap.
     - serious
     - The DTC gain is always trained at a fraction near 1/2 on a ratio within 16 to 19.2 (18.5 for N = 19) and then rescaled by FCW.
     - Not built yet (LMS and sequencer). A near-integer cold start in the logic bench comes with it.
   * - S5
     - The agreement figure divides a ten-cycle difference by the 30 ps step, so a transistor loop with half the model's gain passes at 19%.
     - serious
     - The difference at the tenth cycle is divided by the correction that the model has made by then, with the same 20% limit.
     - Not built yet (agreement needs the model). Its test with a half-gain response, which must fail, comes with it.
