Logic bench
===========

The logic bench runs ``rxpll_logic`` in a Verilog simulator under cocotb and closes every loop of the logic around the edge-by-edge model of the analog side (``rxpll.model``). Nothing analog is simulated here. The model takes its block figures from the committed parameter sets ``tests/cases/model_tt.json``, ``model_ss.json`` and ``model_ff.json``, which the model bench made from the block benches of each corner.

Harness
-------

``rxpll/model/cosim.py`` holds the harness. It runs one reference cycle at a time, with REF edge k at k·4 ns on the model's clock and CKL rising 2 ns later on the simulator's. In each cycle we do the following:

#. The model runs up to its CKL edge k and returns the STOP edges that fell since CKL k−1, the 32 latch bits in the TDC's own order, SQ and the phase error (STOP less START less the TDC's centre).
#. The harness pulses ``stop`` at each STOP time, so the RTL's Gray counter counts real edges, and sets ``q`` and ``sq`` 100 ps ahead of CKL.
#. 100 ps after CKL it reads BAND, FINE, the DTC code, P, BYPASS and ENB and hands them to the model, which applies them at its own write time inside the division (the model's ``logic_delay`` after its CKL edge).

ENB goes to the model like the codes. The ring starts from reset with its bias off and its gates at zero, and after ENB falls they rise through the bias filter with the time constant that BYPASS selects, so a cold start includes the filter's settling.

APB transfers go through the same loop. The bus is set up after one CKL edge, and ``pready``, ``prdata`` and ``pslverr`` are read just ahead of the edge that ends the access phase, so a transfer takes two reference cycles and the loop keeps running during it.

Reset is driven low 1 ps after the harness starts and held through one CKL edge before the model starts. Verilator begins with every flop at zero, so the reset synchroniser's output never falls and the flops on it would be reset only by the first CKL edge (see ``doc/failures/logicbench-verilator-reset.md``). With the reset held this way, Icarus and Verilator give the same codes cycle for cycle.

A plain Python command runs everything, since the harness builds and starts the simulator through ``cocotb_tools.runner``:

.. code-block:: sh

   python3 -m rxpll.benches.logic                    # the bench, as signoff runs it
   python3 -m rxpll.benches.logic --cases registers  # one case while working

Simulator
---------

Both simulators run the harness and give the same codes. Python and the model take most of the time in either, so Verilator's faster kernel is largely spent on its build. We measured with the RTL at the tag ``rtl-ready`` and a synthetic parameter set:

.. list-table::
   :header-rows: 1

   * - Run
     - Icarus 13
     - Verilator 5.046
   * - One cold start at 18.5, 5250 cycles, simulation only
     - 4.5 s
     - 2.5 s
   * - Same run with the build
     - 7.7 s
     - 29.0 s
   * - Whole bench, two simulators at a time, wall time
     - 67 s
     - 84 to 97 s

The bench therefore uses Icarus (``--simulator verilator`` selects the other). The relock sweep of the model bench is one run of about 60,000 cycles. It took 41 s on Verilator and 43 s on Icarus (build included, synthetic parameter set), and it uses Verilator.

Cases
-----

Every case checks its own results and writes them to ``case_NAME.json``. The bench adds up the failed checks into ``failures``. A case that crashes or leaves no result counts as one failure, and a failing case stays in the bench.

Lock on a channel means that the sequencer reports tracking (STATUS ready) and ``lock`` is asserted. Relock is counted from the CKL edge that ends the FCW write to the last cycle whose noiseless phase error is outside 5 ps, and a cycle with no captured STOP counts as outside.

.. list-table::
   :header-rows: 1
   :widths: 22 50 10 8

   * - Case
     - Checks
     - Finding
     - Corner
   * - ``cold_start_spur_ss``, ``cold_start_spur_tt``
     - Cold start from reset at 18.03125 locks within 30 µs, with the ``loss_of_lock`` pin low in every cycle and STATUS bit 8 clear in every STATUS read from reset to lock in tracking, before anything clears it. The sticky bit is then cleared, and over 300 cycles lock must hold, loss of lock must stay low and the phase error must stay within 5 ps over the last 200, with no cal_fail.
     - L1, L6
     - ss, tt
   * - ``cold_start_near_integer``
     - The same at 17 + 1/65536, where the channel's residue moves too slowly to train the DTC gain.
     - S4
     - tt
   * - ``cold_start_4g0``, ``cold_start_4g8``
     - The same at 16.0 and 19.2 (4.0 and 4.8 GHz).
     -
     - tt
   * - ``start_phase_sweep``
     - Cold starts at 18.5 with the first STOP moved by eighths of a reference period, so some of them fall in the TDC's clear window. Each must lock.
     - S1, L2
     - tt
   * - ``switch_stale_preset``
     - Locked at 18.0, a switch to 18.5 is written, and once STATUS shows tracking again (the switch has landed) the ring's tuning moves up by 5%, so the learned preset is wrong. Lock must be low on the edge that wrote the FCW, loss of lock must show after the landing and at most 500 cycles after the write, and band search must restart.
     - S3, B1
     - tt
   * - ``switch_ff_16_to_31_32``
     - Switch from 16.0 to 16 + 31/32 and back. Each relocks within 2 µs and loss of lock is never raised.
     - L3
     - ff
   * - ``switch_residue_zero``
     - Switch from 16.5 to 16 + 31/32 on both residue phases, one of which is the residue-0 edge, and back. Each relocks within 2 µs and loss of lock is never raised.
     - L4
     - tt
   * - ``dtc_short``
     - The model's DTC delays are compressed to 96% of a DCO period at 18.5, so no gain covers a period. cal_fail must be raised and the loop must still lock, which it can because the 9 ps shortfall is within the lock window of ±2 TDC steps. The learned gain must be held at 1023 codes, and over 200 cycles in lock the phase error must stay within half the shortfall plus one TDC step (7.3 ps on the tt set).
     - B5
     - tt
   * - ``fcw_out_of_range``
     - While locked at 18.5, writes of 15.5 and 19.5 must return pslverr and set the refusal flag, and the FCW register, lock and phase error must stay as they were.
     -
     - tt
   * - ``registers``
     - Every writable register holds two complementary patterns, read-only registers refuse writes, and an unmapped address returns pslverr.
     -
     - tt
   * - ``lms_quarter``
     - Locked at 18.25 for 3000 cycles more, the learned DTC gain equals T over the mean DTC step within 2%.
     - R2
     - tt
   * - ``temperature_ramp_tt``, ``_ss``, ``_ff``
     - Locked at 18.5 at the corner's own temperature, the ring's temperature is ramped up to 125 °C, down to −40 °C and back. Loss of lock must never be raised, FINE must never reach 0 or 255, and BAND must not move.
     - B3, V3
     - each

The reset test is the RTL's own Icarus test, ``rxpll.logic_reset``, which counts outputs that are unknown after reset. The bench prints its count as ``reset_unknowns``.

Temperature after lock
----------------------

Tracking never moves BAND, so once the loop has locked, FINE alone has to follow the ring as its temperature changes. The ramp cases check that it can over the whole range of −40 to 125 °C.

The drift comes from the parameter set. The model bench measures the ring at the code it locks on at 4.625 GHz (the band whose mid code is nearest, and the FINE code nearest the channel there) with the dco bench's tuning deck at −40, 25 and 125 °C, one of which is the corner's own temperature. Process, supply and passives stay the corner's. The corner header sets the temperature with a ``.temp`` line, so the measurement includes that header from a header of its own and puts another ``.temp`` after it. ngspice takes the last one it reads, and the measurement checks the temperature that every log reports. The set stores the frequency at each temperature over the one at the corner's own, together with the code, as ``drift``. A set without ``drift`` fails the ramp case at its first check and is never read as a drift of zero.

In the harness every code of the tuning table is scaled by the drift at the present temperature, interpolated linearly between the measured points. The new factor is applied from the last CKL edge the model has reached, once a cycle. The drift moves every code by the same factor, which is the measured ratio at the lock code.

The ramp crosses the whole range in 50,000 reference cycles (200 µs), so a round trip takes 100,000 cycles and about 40 s of CPU a corner. That is far slower than the loop settles, but still thousands of times faster than a real part heats. The ramp leaves a steady phase error in the type-II loop, and at f = 1/2 the LMS turns it into a DTC gain error that shows on every other cycle. Both are in proportion to the rate. We ran the tt case on a copy of the tt set whose drift was cut to a tenth of the present ring's (−1.0% at −40 °C and +0.8% at 125 °C), once with the range crossed in 20,000 cycles and once in 60,000. The largest phase error was 14.3 and 5.6 ps, and the learned gain moved by up to 14% and 6% of its value at lock. FINE stayed within 103 to 168 and the case passed both times. The phase error that the bench prints is therefore an upper bound that belongs to the compressed ramp, and no check holds it.

The bench prints one line per ramp case with the drift at both ends, the FINE codes that drift needs at the lock code's FINE gain, the FINE range used and the largest phase error. When a case fails, the line also gives the temperature at the first fault (FINE at a rail, BAND moved or loss of lock) and the largest phase error before it.

Model figures
-------------

The model bench calls two functions of the harness with its parameter set:

``relock_us(params, folder)``
   Cold start at each N from 16 to 19, then switches to N + f and back for f = 1/32, 1/2 and 31/32. At N = 19 the channels 19.5 and 19.97 are out of range, so f = 1/32 and 0.2 are used there. It returns the worst relock in µs, or infinity when an N never locked or a switch had not settled after 1500 cycles, and writes every switch to ``relock.json``.

``startup_us(params, folder)``
   Cold start at 18.03125 from reset to lock on the channel, in µs, or infinity when it never locked.

Both run noiseless.

Results
-------

The stale-preset case was corrected first and run on the logic as it stood before the fixes to lock and switches (case of commit 0c6ea00 on the RTL of commit 6c8162a, ``python3 -m rxpll.benches.logic --cases switch_stale_preset``). It printed ``case switch_stale_preset: 2 failed of 6 (lock dropped on the edge that wrote the FCW; loss of lock raised after the switch landed and within 500 cycles of the write)``. The switch landed 114 cycles after the write, lock fell 113 cycles after it, and no loss of lock showed in the 600 cycles after the write that the case records, because the old detector blanked loss of lock for 500 cycles counted from the landing. Band search restarted later, while the case was still polling STATUS.

On commits c0bef7a and 6fd73f0, ``signoff sim signoff/rxpll.toml logic --corner tt`` printed ``failures = 0`` and ``reset_unknowns = 0``, with the same figures in every case. The same case then gave a landing after 114 cycles, lock low on the write's own edge and loss of lock 500 cycles after the write. The other figures of that run:

.. list-table::
   :header-rows: 1

   * - Case
     - Failed checks
     - Figure of the run
   * - ``cold_start_spur_ss``
     - 0 of 6
     - Lock after 27.1 µs, phase error within 2.2 ps in lock
   * - ``cold_start_near_integer``
     - 0 of 6
     - Lock after 25.7 µs, within 1.6 ps
   * - ``cold_start_4g0``, ``cold_start_4g8``
     - 0 of 6 each
     - Lock after 24.5 and 25.6 µs, within 1.8 and 1.7 ps
   * - ``start_phase_sweep``
     - 0 of 8
     - Lock after 6154 to 6478 cycles (24.6 to 25.9 µs) from every starting phase
   * - ``switch_stale_preset``
     - 0 of 6
     - Lock low on the write's edge, loss of lock 500 cycles after the write
   * - ``switch_ff_16_to_31_32``
     - 0 of 4
     - Relock in 146 cycles counted from the write, no loss of lock
   * - ``switch_residue_zero``
     - 0 of 7
     - Relock in 107 and 100 cycles, largest phase error in the 64 cycles after the write 1.6 and 0.8 ps
   * - ``lms_quarter``
     - 0 of 3
     - Gain 431.2 codes against T over the DTC step of 430.4 (0.2% high)
   * - ``dtc_short``
     - 0 of 4
     - Gain held at 1023.00 codes, phase error within 2.7 ps against 7.3 ps
   * - ``fcw_out_of_range``, ``registers``
     - 0 of 8, 0 of 18
     -

The whole bench took 0.83 and 0.97 CPU-minutes (50 and 58 s, the second on a busier machine), against 0.64 on commit 6c8162a. Training is 512 cycles longer and every cold start pays for it, and the short-DTC case runs 200 cycles more.

Temperature ramp on the redrawn DCO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The parameter sets were then made again by the model bench at tt, ss and ff on the redrawn DCO and bias of commit 54ede0c (merged as 2b23aa6, RXPLL_MODEL_WORKERS=2, schematic). With them ``signoff sim signoff/rxpll.toml logic`` on commit eeb9271 printed ``failures = 5`` and ``reset_unknowns = 0`` in 2.4 CPU-minutes. The ramp cases passed at tt and ss. At ff the cold start at 18.5 never locked, so the ramp never began. The sequencer went back and forth between band search and the next state for the whole 7,500 cycles, and ``switch_ff_16_to_31_32`` failed the same way at 16.0. The model bench's own start-up and relock runs at ff gave no value for the same reason.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift at −40 and 125 °C
     - FINE codes needed
     - BAND, FINE at lock
     - FINE over the ramp
     - Largest phase error
     - Result
   * - tt (25 °C)
     - −1.21%, +0.11%
     - about 42
     - 20, 145
     - 140 to 185
     - 8.15 ps
     - passed
   * - ss (125 °C)
     - +1.06%, 0
     - about 42
     - 27, 214
     - 172 to 216
     - 6.29 ps
     - passed
   * - ff (−40 °C)
     - 0, +2.72%
     -
     -
     -
     -
     - never locked

At ss the loop locked with FINE at 214, 41 codes from the top rail, because band search does not yet pick the band whose lock point sits nearest mid-FINE. The ring speeds up as it cools there, so the ramp moved FINE away from that rail. The model bench measured the drift at BAND 20 FINE 145 (tt), BAND 28 FINE 97 (ss) and BAND 11 FINE 142 (ff). At 25 °C it was +1.00% at ss and +1.90% at ff.

Temperature ramp on the present DCO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The parameter sets were made again by the model bench at tt, ss and ff on commit 36849ec (RXPLL_MODEL_WORKERS=2, present DCO, schematic), which left every figure as it was and added the drift. With them ``signoff sim signoff/rxpll.toml logic`` on commit 219b2b4 printed ``failures = 9`` and ``reset_unknowns = 0``. Every earlier case passed, and the three ramp cases failed three checks each (loss of lock, FINE at a rail, BAND moved). The whole bench took 2.9 CPU-minutes, of which the ramp cases took about 40 s each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock code
     - Drift at −40 and 125 °C
     - FINE codes needed
     - First fault
     - Largest phase error before it
   * - tt (25 °C)
     - BAND 15, FINE 132
     - −10.45%, +7.99%
     - about 617
     - FINE at 0 at 76.0 °C, on the way up
     - 25.7 ps
   * - ss (125 °C)
     - BAND 20, FINE 151
     - −13.14%, 0
     - about 565
     - FINE at 255 at 76.2 °C, on the way down
     - 18.8 ps
   * - ff (−40 °C)
     - BAND 13, FINE 127
     - 0, +22.43%
     - about 723
     - FINE at 0 at −17.9 °C, on the way up
     - 68.2 ps

Heating speeds the ring up, so FINE falls towards 0, and cooling takes it towards 255. The drift needs two to three times the whole FINE range, so the cases cannot pass on this DCO whatever the loop does, and the note ``logicbench-temperature-ramp-fine-rail`` gives the cause. The phase errors before the fault grow with the ring's rate of change, which the compressed ramp makes large, so they are no figure of the loop in a real part.

Present run
~~~~~~~~~~~

On commit fbffa2e ``signoff sim signoff/rxpll.toml logic --corner tt`` printed ``failures = 0`` and ``reset_unknowns = 0`` in 161.3 CPU-seconds, on the committed parameter sets (model around the RTL, no schematic). The five cold starts kept the ``loss_of_lock`` pin and STATUS bit 8 low from reset to lock in tracking and locked after 26.236 and 26.992 µs at 18.03125 (tt and ss), 26.356 µs at 17 + 1/65536, and 24.484 and 25.984 µs at 16.0 and 19.2, with the phase error in lock within 1.5 to 2.3 ps. The starting-phase sweep locked after 6388 to 6544 cycles. The relock of ``switch_ff_16_to_31_32`` took 248 cycles and those of ``switch_residue_zero`` 98 and 94, with no loss of lock, and the LMS case settled at 429.5 codes against 430.0. The ramps and the other cases passed every check.

Earlier runs
~~~~~~~~~~~~

An earlier run was ``signoff sim signoff/rxpll.toml logic --corner tt`` on the RTL at the tag ``rtl-ready`` (67785d5) and the committed parameter sets of tt, ss and ff. It printed ``failures = 0`` and ``reset_unknowns = 0`` and took 40 s of wall time (69 s of CPU) with two Icarus runs at a time. Every figure below comes from the model around the RTL, and none from a schematic.

.. list-table::
   :header-rows: 1

   * - Case
     - Failed checks
     - Figure of the run
   * - ``cold_start_spur_ss``
     - 0 of 6
     - Lock after 20.4 µs, phase error within 1.7 ps in lock
   * - ``cold_start_near_integer``
     - 0 of 6
     - Lock after 20.7 µs, within 1.7 ps
   * - ``cold_start_4g0``, ``cold_start_4g8``
     - 0 of 6 each
     - Lock after 19.3 and 19.2 µs, within 1.7 and 1.9 ps
   * - ``start_phase_sweep``
     - 0 of 8
     - Lock after 4747 to 4963 cycles (19.0 to 19.9 µs) from every starting phase
   * - ``switch_stale_preset``
     - 0 of 4
     - Lock dropped 15 cycles after the write, and loss of lock came 1 cycle later
   * - ``switch_ff_16_to_31_32``
     - 0 of 4
     - Relock in 216 cycles (0.86 µs), no loss of lock
   * - ``switch_residue_zero``
     - 0 of 7
     - Relock in 203 and 64 cycles. The largest phase error in the 64 cycles after the switch was 274 ps on one residue phase and 55 ps on the other.
   * - ``lms_quarter``
     - 0 of 3
     - Gain 432.0 codes against T over the DTC step of 430.4 (0.4% high)
   * - ``dtc_short``, ``fcw_out_of_range``, ``registers``
     - 0 of 2, 0 of 8, 0 of 18
     -

These figures were taken before the sequencer learned the bands that a switch walks into. After that change the same bench (``signoff sim signoff/rxpll.toml logic --corner tt``) again printed ``failures = 0`` and ``reset_unknowns = 0``, ``switch_ff_16_to_31_32`` relocked in 120 cycles, and ``switch_residue_zero`` in 115 and 78 cycles with largest errors of 51 and 54 ps.

The sequencer then moved its products onto a serial multiplier, so a switch lands 24 cycles later. On that RTL (commit 380c14b) the bench (``signoff sim -j 3 signoff/rxpll.toml logic``) printed ``failures = 0`` and ``reset_unknowns = 0`` in 25 s of wall time, ``switch_ff_16_to_31_32`` relocked in 144 cycles, and ``switch_residue_zero`` in 139 and 88 cycles with largest errors of 1.6 and 1.2 ps. The cold starts locked after 22.5 to 24.4 µs.

The sequencer was then brought toward its cell budget with one serial unit for every product and quotient, the learned tuning at u8.4 and a third cycle for every band step of the walk. On that RTL (commit 980c25a) the bench (``signoff sim signoff/rxpll.toml logic --corner tt``) again printed ``failures = 0`` and ``reset_unknowns = 0``, ``switch_ff_16_to_31_32`` relocked in 156 cycles, and ``switch_residue_zero`` in 106 and 103 cycles. The cold starts locked after 6,064 to 6,769 cycles (24.3 to 27.1 µs).

Note that no case bounds the phase step at a switch itself. The 274 ps of ``switch_residue_zero`` is larger than the 236 ps step that the review found for the unclamped preload, but the loop relocked well within 2 µs without loss of lock.

The model figures were run with the same RTL by calling the two functions directly. The relock misses below came from the sequencer's band walk, and the runs after its fix (the same functions on the same parameter sets, Verilator) gave a worst relock of 0.508 µs at tt, 1.336 µs at ss and 0.640 µs at ff, and start-up at 18.03125 of 21.96, 23.94 and 23.46 µs, with no switch raising loss of lock. With the serial multiplier (commit 380c14b) they gave 0.604, 1.432 and 0.728 µs, and 22.31, 24.40 and 23.82 µs, again with no switch raising loss of lock.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``startup_us`` at 18.03125
     - ``relock_us``
   * - tt
     - 19.3
     - 2.172, from 17 to 17.96875 (543 cycles), over the relock row's 2 µs
   * - ss
     - 20.4
     - infinite. The cold start at 17 never locked, and the switches from 16 to 16.96875 and from 17.96875 to 17 never settled and raised loss of lock.
   * - ff
     - 20.6
     - infinite. The switch from 18 to 18.96875 never settled and raised loss of lock (the ratio averaged 18.09 at the end). Every other switch settled.

Planted fault
-------------

``faults/logic-lms-sign.patch`` swaps the sign of the LMS update in ``rtl/dtc_cal.sv``, a slip that compiles cleanly and looks right at a glance. Configured as the ``logic-lms-sign`` fault, it must fail the row ``logic_bench``. On a copy of an earlier tree with the patch applied, ``python3 -m rxpll.benches.logic`` printed ``failures = 28`` (cold starts that never lock or raise cal_fail, the LMS case, the short DTC, the phase sweep and the switches), against 0 without it.

Twin of the tracking logic
--------------------------

``tests/test_logic.py`` runs the model's own closed loop (its Python twin of the logic) at 18.25 from a FINE preset 6 codes off and records the decoder's error words over 4000 cycles. The RTL, started in tracking from the same presets with the LMS on, is then driven with latch words that give the same errors, and the twin with the decoder's words, which trail the samples by two CKL edges. FINE, the DTC code and P must equal the twin's cycle for cycle. On the tt parameter set they do over all 3994 cycles after reset (``pytest tests/test_logic.py``).
