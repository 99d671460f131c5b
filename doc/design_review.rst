Design review findings
======================

The plan was reviewed before design began, and a second set of cases came from a later reading of the plan and the specification. A third set (L1 to L5 and D1) came from one more reading, with small cycle models of the loop and the first landing's netlists and waveforms. Each finding below held for the plan. The fix is now part of the design, and the last column names the test or run that covers it.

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
     - RTL test of the DTC code against gain·(1 − r). Logic bench LMS case at f = 1/4, whose settled gain must equal T over the DTC step within 2%.
   * - R3
     - G = 0.072 gave a 3.7 to 3.9 MHz bandwidth at tt, and the corners spread it from 2.2 to 4.8 MHz.
     - serious
     - G is set near 0.06 for the real −3 dB point, and the logic will normalise by the loop gain measured in TDC steps per FINE code.
     - Loop filter RTL test (proportional and integral gains as set). Bandwidth row and the normalisation come with the model and the sequencer.
   * - R4
     - Switching 17 to 17.875 needs about 220 FINE codes and an unmeasured band step, so FINE railed and relock took 2.8 µs.
     - serious
     - Start-up learns K and the FINE offsets of neighbouring bands in closed loop and trains the DTC gain at a fraction of 1/2. A switch presets BAND and FINE from that table and keeps START continuous.
     - Relock row of the model bench, through the RTL in cocotb.
   * - R5
     - A signed 5-bit error wrapped +16 to −16, and a STOP lost in the clear window read as late.
     - serious
     - A 6-bit error saturating at ±16 and a flag for a STOP that was never captured. The count difference overrides the TDC during acquisition.
     - RTL decoder tests with all ones, all zeros and bubbles, and the coarse-phase cases of the decoder testbench.
   * - R6
     - Rounding FINE turned the TDC's ±1-step pattern into whole-code toggles locked to the fractional pattern (−30 to −33 dBc).
     - serious
     - FINE is dithered by a second-order ΣΔ of the integrator's fraction, and the DTC's INL after calibration is held within ±1 ps.
     - Loop filter RTL test of the dither average. Row ``dtc_inl``. Spur row of the model bench at every corner.
   * - R7
     - The planned benches cost 700 to 2700 CPU minutes, beyond CI's budget.
     - serious
     - TDC thresholds come from one conversion that times every tap plus parallel bisection of the latch offsets. The settling run uses an event-driven oscillator and divider.
     - Every bench prints its CPU time in its log.
   * - R8
     - Bias current noise reached the ring through the starving device and the DAC, worth 3.6 to 6 ps rms.
     - moderate
     - An RC low-pass well below 1 MHz filters the starving and DAC gate bias.
     - Jitter row of the model bench, with the phase noise by source.
   * - R9
     - The DTC step moves 2.27 times from ff to ss, so 10 bits could not give 300 ps at ff with 0.6 ps at ss.
     - serious
     - Range at least 280 ps at ff and step at most 1.0 ps at ss.
     - Rows ``dtc_range`` and ``dtc_step`` (the dtc bench's transfer deck, run by the model bench).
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
     - Logic bench sweep of the starting phase over a whole reference period, with the model's clear window.
   * - S2
     - The bias filter's time constant is at least 1.6 µs, so after the 256-cycle bias wait the gate bias has made at most 47% of its move and band search picks a band that is far too fast once it settles.
     - serious
     - The sequencer bypasses the filter resistor during the bias wait, and the model's cold start includes the filter's settling.
     - dco bench start-up transient at tt (rows ``bias_settle`` and ``bias_jump``). The model's cold start includes the filter.
   * - S3
     - After a mode switch with stale tuning FINE rails and the error never comes within 4 codes, so loss of lock is blanked for ever.
     - serious
     - Lock is deasserted when a switch begins, and the blanking ends after 500 reference cycles (2 µs). On timeout loss of lock is reported and band search restarts.
     - Logic bench switch with a deliberately wrong preset, and the RTL test of the 500-cycle blanking timeout.
   * - S4
     - At FCW = 17 + 1/65536 the residue moves by 0.11 in the whole start-up, so the LMS learns nothing and a 30% gain error gives a 70 ps START jump at the wrap.
     - serious
     - The DTC gain is always trained at a fraction near 1/2 on a ratio within 16 to 19.2 (18.5 for N = 19) and then rescaled by FCW.
     - Logic bench cold start at 17 + 1/65536.
   * - S5
     - The agreement figure divides a ten-cycle difference by the 30 ps step, so a transistor loop with half the model's gain passes at 19%.
     - serious
     - The difference at the tenth cycle is divided by the correction that the model has made by then, with the same 20% limit. Each run is taken from its own error on the edge before the step, so the transistor run's pull-in from its initial conditions does not count as disagreement.
     - Loop bench figure ``agree_err_pct``. Its test with a response of half the model's gain, which must fail.
   * - L1
     - A cold start at 18.03125 with the reset DTC gain of 700 codes leaves a fractional sawtooth of ±4 to ±36 TDC steps over the corners (true gains 641, 436 and 300 codes at ff, tt and ss), so lock is never declared and the training that follows lock never runs.
     - serious
     - Band search, acquisition, lock and the loop-gain measurement run with the fraction forced to zero at N = floor(FCW). The DTC gain is trained at N + 1/2 with the LMS on from the first cycle, and only then does the loop switch to the channel with the gain rescaled by FCW.
     - RTL sequencer testbench, cold start at 18.03125 with reset gain 700. Logic bench cold start at 18.03125 on the ss parameter set.
   * - L2
     - The STOP counter is clocked by the raw STOP, so a STOP in the clear window is counted, the STOP-missing flag stays low and the TDC reads +16. The S1 fix never fires.
     - serious
     - The TDC brings out its STOP capture level (SQ), which the logic samples at CKL beside the latches. A STOP that was counted but not captured forces full scale early. The model's TDC has the arm and clear windows at the measured delays.
     - TDC bench SQ timing. Logic bench sweep of the starting phase over a whole reference period with the model's clear window.
   * - L3
     - New BAND and FINE land 2 to 3 ns into the division that ends at the next REF edge, so a switch steps STOP by 69 to 143 ps (16 to 16 + 31/32 at ff). Ending the gear on the first cycle within 4 codes leaves the TDC at full scale long enough to raise loss of lock.
     - serious
     - The gear and blanking end only after 64 cycles and once the error has held within ±2 codes for 16 cycles, and never later than 500 cycles. The model applies every write at its real time inside the division.
     - Logic bench switch at ff from 16 to 16 + 31/32 with loss of lock never raised. Relock row of the model bench.
   * - L4
     - Entering fractional mode from 16.5 (residue 0) to 16 + 31/32 preloads a residue of −0.028, which wraps to 0.972 and makes the first division 17, a 236 ps STOP step.
     - moderate
     - The preload is computed signed and clamped at 0, so START moves by at most T_old − T_new.
     - RTL test of the clamped preload. Logic bench switch from 16.5 to 16 + 31/32 on the residue-0 edge.
   * - L5
     - The settling run cost 23 s of CPU a cycle and ran 200 cycles, so the loop bench took 78 minutes at tt and CI 82 minutes. The FINE preset was an integer, so the integrator started up to half a code off, and the 13-cycle transistor run did not reach the tenth cycle after the step.
     - serious
     - The FINE preset carries 16 fractional bits from the bench's own tuning fit, the settling run starts from the divider timing beside the transistor alignment with its pre-run folded into the enable cycles, its length is set by settling plus the 40-cycle hold, and the transistor run has 18 cycles.
     - Each bench prints its CPU time and CI prints its wall time.
   * - D1
     - The logic wrote the DTC code at CKL while REF's falling edge was inside the chain, so START gave a second pulse of about 300 ps after every falling edge.
     - moderate
     - A 10-bit code register inside the DTC loads on START's rising edge, and the logic computes the code one more cycle ahead, as it does for P.
     - Row ``dtc_extra_edges`` (zero at every corner, the dtc bench's transfer deck run by the model bench). The loop bench prints the extra START edges of its settling run.

Third review
------------

Once every corner had been run, the design was read again as a whole: the analog netlists and the runs behind them, the logic (with cocotb probes through the project's harness), the model against closed forms and at channels of the reviewers' choosing, and the netlists against the kit's design rules. A last reading of the revised plan added V1 to V5. Cases still open are listed in ``signoff/pending`` under the key given in the last column, and CI prints that list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D2
     - 39 devices (ring stages, starving device, DAC, bias cell, phase buffers' inputs) are drawn at 40, 200 and 320 nm, but ASAP7 has one gate length, exactly 20 nm (design rule GATE.W.1).
     - serious
     - Every device at 20 nm, and a longer device is a series stack of 20 nm instances, each with its own offset.
     - ``tests/test_gate_length.py`` reads every netlist, deck and Python-written deck and fails on any transistor that is not a 20 nm kit device (it fails on the cases of ``tests/cases/gate_length_*``). The ring, its starving device, DAC and bias cell were redrawn as 20 nm devices and stacks (``doc/dco.rst``), the phase buffers as single 20 nm devices (``doc/phases.rst``). Every bench of the fresh-clone CI of commit 6ee4032 (schematic) ran on them, and ``make test`` in that run passed the gate-length test.
   * - A1
     - With the project's threshold offsets (25 mV a fin) the DTC's INL is 3.1 to 10.4 ps at tt and 8.3 to 18.2 ps at ss over seeds 1 to 6, so seed 3 at ss gives about −34 dBc at 18.03125. CI runs the DTC without mismatch only.
     - serious
     - INL within ±1 ps on every seed after calibration, by sizing or by a calibration of the coarse weights in the logic.
     - Open (``dtc_inl_mismatch``): ``dtc_inl`` on mismatch seeds at every corner and the model's spur with each seed's DTC.
   * - A2
     - Mismatch moves the ring by up to 17 %, so the fastest seed's lowest frequency is about 4.07 to 4.11 GHz at ff. Without mismatch the low end already misses at ff, 125 °C, 0.665 V (4.325 GHz), because the constant-gm bias rises 1.7 times over temperature.
     - serious
     - A larger input diode and bias output, more capacitance at band 0, and a bias whose temperature coefficient is chosen with the ring's.
     - Rows ``range_low_seeds`` and ``range_high_seeds`` (phases bench, 16 seeds a corner) and ``range_low_crossing`` and ``range_high_crossing`` (dco bench at the crossings of its corner). In the fresh-clone CI of commit 6ee4032 (schematic) the seeds' lowest frequency was 3.8019 GHz at ff and their highest 5.0329 GHz at ss (phases bench), and the crossings gave 3.5795 GHz at ff, 125 °C, 0.665 V and 5.363 GHz at ss, −40 °C (dco bench), every one met.
   * - A3
     - Under mismatch the TDC's steps near lock range from 0.62 to 1.44 times its mean, while the loop-gain measurement spans about ±4.6 steps, so the bandwidth can move to about 2.4 to 5.6 MHz.
     - moderate
     - Small offsets about the lock point with more trials, and the central latches sized for lower offset.
     - Open (``bandwidth_tdc_mismatch``): the model's bandwidth with each TDC mismatch seed's thresholds.
   * - A4
     - IB1 ends in a 4-fin diode inside the macro and is no pin, so a second DCO wired there would share the current 16:4 with the stand-in.
     - moderate
     - IB1 is a pin, both outputs see a DCO input, and the stand-in moves into the benches.
     - IB1 is a pin of the macro, and the benches end it in ``dco_input`` (``benches/dco_input.sp``). The dco bench's second-loop case steps a second DCO's BYPASS on IB1 while the first ring runs and prints ``second_loop_step_ppm`` (−2.2, −1.0 and −11.8 ppm at tt, ss and ff, at the run's resolution, in the fresh-clone CI of commit 6ee4032 (schematic)).
   * - B1
     - The logic bench's stale-preset case moved the ring before the FCW write, so the ordinary detector raised loss of lock while the switch was still being computed, and the case passed on that unrelated event. The 500-cycle timeout was never tested.
     - serious
     - The case waits until the switch has landed, then moves the ring by 5 %, and times the lock drop and the timeout from the FCW write.
     - Logic bench case ``switch_stale_preset``. On the logic of commit 6c8162a it failed 2 of its 6 checks (lock fell 113 cycles after the write, and no loss of lock came within 600 cycles), and it passes on the present logic (``doc/logic_bench.rst``).
   * - B2
     - Loss of lock was ignored during a switch, and lock stayed high for about 112 cycles after an FCW write while the serial products ran.
     - moderate
     - Lock drops on the edge that writes FCW, and loss of lock before a switch lands sends the sequencer to band search at once. Relock still counts from the write.
     - RTL tests ``lock_detect`` (an FCW write drops lock on its own edge) and ``sequencer`` (a switch that loses lock before it lands goes to band search). Logic bench switch cases, timed from the write.
   * - B3
     - Tracking never moves BAND, and a cold start can leave FINE near 50 of 256, so a drift of about 2 % after lock rails FINE and forces a cold restart.
     - serious
     - The sequencer refreshes its references every locked cycle, and (with V3) band search centres the lock point in FINE while the bias's temperature coefficient follows the ring's.
     - The refresh is built, and BAND never moves in tracking. The last switch of start-up walks BAND to the band nearest mid-FINE (RTL test ``rxpll_logic`` at 18.6875 on uneven band steps). The model's parameter sets carry the ring's drift, and the logic bench's ``temperature_ramp_*`` cases ramp −40 to 125 °C after lock. They pass at tt, ss and ff since acquisition drops its gear to x2/x8 once the error rings (logic bench, signoff sim on commit 979b743, failures = 0).
   * - B4
     - ENB and BYPASS were decoded from the 4-bit state, and SEARCH to ACQUIRE changes three bits, so the bias enable could glitch as BYPASS fell.
     - minor
     - Each comes from its own flop.
     - RTL test ``sequencer`` (search to acquire: BYPASS falls once and ENB never moves). Icarus reset test, row ``logic_reset``.
   * - B5
     - The LMS ran while the coarse phase forced ±16, which at N + 1/2 always moved the gain one way, and cal_fail never cleared once set.
     - moderate
     - The LMS holds while the decoder forces the error or the gear is on, its regressor is centred on the mean residue (1/2 less half the fraction's lowest set bit), and a training that ends with no out-of-range update clears cal_fail.
     - RTL test ``dtc_cal`` (step, sign, mean residue, training and cal_fail). Logic bench case ``dtc_short``, which also checks the held gain and the phase error once locked.
   * - M1
     - The loop has about 3.6 cycles of delay, so G = 0.058 gives 3.50 MHz with 1.4 dB of peaking, 2 to 3 % under the bandwidth row's limit at every corner.
     - moderate
     - Gains set for 3.0 MHz with the real delay counted, together with the quieter bias path.
     - ``tests/test_model_linear.py`` holds the model's tone sweep to the closed form of its gains with the delay within 5 % on the tt, ss and ff sets. It passed in ``make test`` of the fresh-clone CI of commit 6ee4032, whose model bench gave a bandwidth of 3.504, 3.490 and 3.527 MHz and a bias-path jitter of 0.964, 1.261 and 0.811 ps at tt, ss and ff (model). The presets are not centred yet (``loop_gains_centring``): 0.172 and 0.0024 give 3.0 MHz, but the RTL testbench's acquisition then misses the lock detector's 500 cycles. Row ``bias_jitter`` holds the bias path's share (``rxpll:spec:bias_jitter`` while it misses).
   * - M2
     - Outside fractions 1/64 to 63/64 the LMS was off and the gain rescaled from training at N + 1/2 was 1.5 to 2 % off, so near-integer channels gave −31 to −36 dBc inside the loop.
     - serious
     - Training at N + 33/64, whose residue covers the code range in 64 cycles, so the rescaled gain holds near integers.
     - Model bench row ``spur_channels`` (worst spur over nine channels at every corner). ``tests/test_model_channels.py``: the rescaled gain within 0.5 % at near-integer channels.
   * - M3
     - The twin had no LMS gate and a step of 1/16 code where the RTL's reset step is 1 code, so at near-integer channels its codes differed from the RTL's.
     - moderate
     - The twin follows the RTL's gating, shift step and code rounding, and the parameter sets are remade from the present blocks.
     - ``tests/test_logic.py`` twin test against the RTL in Icarus at 18 + 1/1024 (LMS off) and 18.03125 (LMS on). ``tests/cases/model_*.json`` remade by ``make model-cases``.
   * - V1
     - With the ring's stage devices as two 20 nm devices in series the ring tops out at 4.21 GHz at ss.
     - serious
     - Ring stage and keeper devices stay single 20 nm devices, with the bands resized.
     - The stage and keeper devices are single 20 nm SLVT devices (``doc/dco.rst``). Row ``range_high_seeds`` at ss (5.0329 GHz on the slowest seed, phases bench, the fresh-clone CI of commit 6ee4032 (schematic)).
   * - V2
     - A sign-sign LMS on a channel whose residue sweeps once in 993 cycles walks the gain away.
     - serious
     - The LMS runs in tracking only where the fraction's ten lowest bits are zero (a residue period of 64 cycles or less), and training covers the code range.
     - ``tests/test_model_channels.py``: from ±2 %, residue periods from 128 to 65,536 cycles leave the gain unchanged, and 1/64 pulls it in. RTL test ``dtc_cal`` and the twin test.
   * - V3
     - A band step in tracking whose FINE compensation is a code off moves every lane phase by about 15 ps.
     - serious
     - No band step in tracking. Band search centres the lock point, and one band covers the temperature range.
     - BAND never moves in tracking (RTL). Row ``drift_margin`` (dco bench) holds the ring's drift over −40 to 125 °C inside the FINE room of a mid-FINE lock point (1.390, 0.389 and 0.645 % left at tt, ss and ff in the fresh-clone CI of commit 6ee4032 (schematic)), with the bias's mix of a constant-gm and a threshold-referenced current (``doc/dco.rst``). Logic bench ramp cases as for B3.
   * - V4
     - The plan's CPU table summed to about 390 CPU-minutes with the faults' reruns, twice the 200-minute aim.
     - serious
     - The table is kept from measured CPU, CI prints its total, and the whole CI stays under 300 CPU-minutes.
     - ``.ci/run`` prints the CPU of every process it waited for. The figure of the last whole run is in the README.
   * - V5
     - 6,000 cells cannot hold the logic, whose sequencer alone was 6,834 generic cells.
     - serious
     - About 8,000 cells and 1.5 mW, budgeted module by module, with the sequencer's wide FINE arithmetic serial and its datapath clock-gated in tracking.
     - Flow bench rows ``logic_cells`` and ``logic_power``. The per-module count in ``doc/logic.rst``.
   * - L6
     - Cold starts at tt and ss set the sticky loss-of-lock flag: start-up's last switch begins at a railed FINE.
     - minor
     - Start-up's own switches expect loss of lock.
     - Logic bench cold starts read the flag from reset to lock.
