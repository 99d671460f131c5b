Loop logic
==========

The logic runs on CKL, the inverted reference, so it samples the TDC 2 ns after each REF edge, when every latch has decided. Its only clock crossing is a 4-bit Gray counter clocked by STOP and sampled through two flops. Every module is synthesisable SystemVerilog in ``rtl/``, one module a file, and ``rxpll_logic`` is the top. The register map is in ``doc/registers.rst``.

The start-up logic (the sequencer with its serial unit) and the registers sit on gated clocks, so in tracking only the datapath that changes every cycle is clocked: the decoder, the loop filter, the accumulator, the DTC code and its LMS, the lock detector and the sequencer's tuning references.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Job
   * - ``frac_accum``
     - First-order accumulator on a 16-bit fraction. The carry picks N or N+1, and P = N − 16 goes to the MMD's own register. On a switch into fractional mode the residue can be preloaded.
   * - ``dtc_code``
     - DTC code = gain·(1 − r), rounded and held at 1023, for the residue r of the division whose P is written on the same edge. Held in integer mode.
   * - ``dtc_cal``
     - Sign-error LMS on the DTC gain, gain += 2^−shift·sign(e)·(r̄ − r), with r̄ the mean residue of the fraction, and cal_fail when the gain would leave the 10-bit code range. A training that ends without such an update clears cal_fail.
   * - ``stop_counter``
     - Gray counter on STOP and its two-flop synchroniser.
   * - ``tdc_decode``
     - Reorders the 32 latches by threshold, counts ones (error = ones − 16), samples SQ and runs the coarse phase. ``forced`` is high in every cycle whose error the coarse phase has replaced.
   * - ``loop_filter``
     - Proportional-integral filter into FINE with 16 fractional bits, the acquisition gear, a hold with a whole-code offset for the loop-gain measurement, and a MASH 1-1 dither of the fraction.
   * - ``lock_detect``
     - Lock, loss of lock, the drop of lock at an FCW write, and the settling window after a switch.
   * - ``sequencer``
     - Start-up order, loop-gain measurement, tuning and DTC training, and mode switches. Its FINE arithmetic runs through one 22-bit adder over several cycles.
   * - ``serial_multiply``
     - 20 by 22-bit two's complement shift-and-add multiplier, one bit a cycle, which can then divide its product in place by a 21-bit divisor, one quotient bit a cycle, through the same adder. It forms every product and quotient of the sequencer: the rescaled DTC gain, α and β, the preload residue, the FINE prediction and the slope from training. The quotient has 21 bits, and its top bit is set exactly when the true quotient reaches 2^20, so the sequencer reads it as an overflow.
   * - ``clock_gate``
     - Latch-based clock gate. Under ``SYNTHESIS`` it is the kit's ``ICGx1_ASAP7_75t_R`` with SE tied low.
   * - ``regs``
     - APB registers in the CKL domain, on their own gated clock.
   * - ``rxpll_logic``
     - The top, with the reset synchroniser.
   * - ``rxpll_cosim``
     - Icarus wrapper of the top for ngspice's d_cosim, with the APB port tied off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``ckl``
     - in
     - 1
     - Logic clock, REF inverted
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low, released through two CKL flops
   * - ``stop``
     - in
     - 1
     - Retimed divider output, clocks the Gray counter
   * - ``sq``
     - in
     - 1
     - TDC STOP capture level, high once the TDC has caught STOP
   * - ``q``
     - in
     - 32
     - TDC latches, latch i = 8c + k has threshold 4k + c steps
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     -
     - APB requester side
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     -
     - APB completer side, ``pready`` always high
   * - ``band``
     - out
     - 5
     - DCO band, a higher code is faster
   * - ``fine``
     - out
     - 8
     - DCO fine DAC, a higher code is faster
   * - ``dtc_code``
     - out
     - 10
     - DTC code, taken by the DTC's own register at START
   * - ``p``
     - out
     - 3
     - MMD modulus less 16, taken by the MMD's own register at its output edge
   * - ``bypass``
     - out
     - 1
     - High shorts the DCO bias filter resistors, from a flop
   * - ``enb``
     - out
     - 1
     - Bias enable, active low, from a flop
   * - ``lock``
     - out
     - 1
     - Lock, live
   * - ``loss_of_lock``
     - out
     - 1
     - Loss of lock, sticky until cleared in STATUS
   * - ``cal_fail``
     - out
     - 1
     - DTC gain calibration failed, live until the next start or a later training that ends without another failure

Timing at the ports
-------------------

Every output of ``rxpll_logic`` is a register on CKL, ENB and BYPASS included. A decoded state would glitch: SEARCH to ACQUIRE changes three of the four state bits, and BYPASS falls on that change. The table gives what each output holds after CKL edge k, which rises 2 ns after REF edge k.

.. list-table::
   :header-rows: 1

   * - Output
     - Value after CKL edge k
   * - ``p``
     - Modulus of the division that ends at REF edge k+2
   * - ``dtc_code``
     - Code for REF edge k+2, for the same division as ``p``
   * - ``fine``, ``band``
     - Filter output from the error of REF edge k−2, and the band of the sequencer
   * - ``bypass``, ``enb``
     - Decoded from the sequencer state of the edge before, so they follow a state change one edge later, except that BYPASS rises on the same edge as a restart of band search
   * - ``lock``, ``loss_of_lock``, ``cal_fail``
     - Detector and calibration state

Two registers outside the logic set this timing. The MMD loads P at its output edge, which comes just after STOP of REF edge k+1, and the DTC loads the code at the rising edge of START, 0.25 to 1.25 ns after REF edge k+1, once the timed edge has left the chain. So a code written at CKL edge k is used at REF edge k+2, exactly as P is, and we compute both from the same step of the accumulator. If the code were one edge late, every code would be paired with the previous division. The logic testbench checks the pairing in open loop, where STOP − START stays within one DTC step at 18.25, 19.2, 16.03125, 17.5 and 18.03125, and swings by 208 to 250 ps when the code is taken without the DTC's register (Icarus and Verilator, ``tests/rtl/run.sh test``).

Internally the error of REF edge k is valid after CKL edge k+1. The TDC sample taken at CKL edge k is held one more edge, because the synchronised STOP count of the same cycle only arrives then, and the coarse phase needs both together. The loop therefore has two cycles of delay from a REF edge to FINE, which costs about 7° of phase at G = 0.06.

While ``rst_n`` is low every output holds its reset value (presets for ``band``, ``fine``, ``dtc_code`` and ``p``, ``enb`` and ``bypass`` high unless the preset control word selects preset mode, status low, read data zero). Reset is released on the second CKL edge. ``tests/rtl/reset_test.sh`` compiles ``tests/rtl/rxpll_logic_reset_tb.sv`` in Icarus, samples every output bit during four cycles of reset and sixteen after it, prints ``reset_unknowns = N`` and fails unless N is 0. It prints 0 on this version. A copy of the sequencer with BAND reset to x, run the same way, printed 30 and failed on an earlier version.

Normal operation
----------------

After ``start`` is written, the sequencer brings the loop up in this order. All counts are reference cycles.

.. list-table::
   :header-rows: 1

   * - Step
     - State
     - What happens
   * - Bias wait
     - 2
     - ENB low from the second cycle, BYPASS high, FINE at mid-code, fraction forced to zero at N = floor(FCW). 256 cycles.
   * - Band search
     - 3
     - Binary search from the top bit of BAND, BYPASS still high. Each step waits 16 cycles and then counts STOP cycles over 256 reference cycles. A count above 256 means the band is too fast and its bit is cleared. The search ends on the fastest band that is not too fast, and it has always measured the next band up on the way, so the one of the two whose count is nearer 256 is kept. BYPASS falls on the edge after the search ends.
   * - Acquisition
     - 4
     - Loop on with the gear and the coarse phase inside a settling window, until lock. The gear drops from x4/x16 to x2/x8 if the loop rings (see Acquisition gear).
   * - Loop gain
     - 5
     - Integrator held. FINE is offset by +4 codes for 4 cycles, left for 3, offset by −4 for 4 and left for 3, in 64 trials. The error read before and after each half gives the loop gain in TDC steps per FINE code per cycle.
   * - Scaling
     - 6
     - α and β are multiplied by the nominal over the measured loop gain, which holds G.
   * - Neighbours
     - 7
     - The loop locks in BAND − 1 and BAND + 1 from a first guess one default band step (100 codes) away, pulled inside 32 to 224 codes, and records each locked integrator. Both neighbours are always tried, because the real band steps run from about 30 to 150 codes and a guess near a rail says little about the band. A neighbour that cannot lock costs one settling window (500 cycles) and is left out of the table.
   * - Training
     - 8
     - Switch to N + 33/64 (18 + 33/64 when N = 19) in the learned band whose FINE there lands nearest mid-code. The three bands are compared one at a time on the adder once the gain is rescaled. This switch leaves the band only when the predicted FINE is outside the DAC (0 to 255), not at the 32 to 224 margins, because the slope is taken from that band's FINE at N. Training lasts 2048 cycles and needs no lock. The LMS runs in every cycle whose error is not forced, that is outside the settling window and wherever the coarse phase has not replaced the error. At the end the integrator's change from N, times 64/33 (or −64/31) on the multiplier, gives FINE per unit of FCW.
   * - Upper bands
     - 11
     - Still at the training FCW, the loop locks in the two bands above the training band and records each locked integrator, so the band steps that a switch to the top of the range crosses are measured. Each guess is the previous band's FINE less the mean learned step, pulled inside 32 to 224 codes. If a band fails to lock, the one above it is not tried.
   * - Channel
     - 10
     - Switch to the channel's FCW with the gain rescaled by FCW_train/FCW_channel, in the band whose FINE at the channel lands nearest mid-code (see Mode switches).
   * - Tracking
     - 9
     - Lock is judged at the channel. The LMS runs when the fraction is not zero and its ten low bits are, so the residue sweeps its range within 64 cycles. In every locked cycle the references for the next switch (BAND, the integrator and the FCW) are taken again, and BAND never moves. ``ready`` in STATUS is high.

Band search, acquisition and the neighbours run at N, so the band they pick is the one nearest mid-FINE at N, and training picks the one nearest mid-FINE at N + 33/64. Neither is the band of the channel. Tracking never moves BAND, and the ring drifts with temperature, so the channel's band must leave FINE room on both sides. The last switch of start-up therefore walks BAND until FINE at the channel is as near mid-code as the learned tuning can put it. For example, on a ring whose band steps alternate between 150 and 70 MHz, a cold start at 18.6875 searches to band 9 at 18 and trains in band 10, where FINE at the channel would be 209. The walk moves it to band 11 with FINE at 94, the nearest of all bands to mid-code. We keep the search at N rather than counting at the channel with the fraction running, because acquisition and the loop-gain measurement have to lock at N before the DTC is trained, and a band chosen for N + 0.9 leaves FINE at N below the DAC.

Start-up runs at an integer ratio because an untrained DTC gain leaves a fractional sawtooth of tens of TDC steps, and the loop could never be judged locked. Training uses N + 33/64 rather than the channel because a channel near an integer moves the residue too slowly to teach the LMS anything (FCW 17 + 1/65536 moves it by 0.11 in the whole start-up). Its residue visits all 64 multiples of 1/64 every 64 cycles, so the LMS learns the slope of the DTC over the whole code range. At N + 1/2 it would see only two codes and learn the chord between them, and the rescaled gain would be off at channels near an integer.

The logic testbench closes the loop around an event-driven DCO (1.3 MHz a FINE code, 110 MHz a band, or alternate steps of 150 and 70 MHz), divider, retimer, DTC (0.5 ps a code) and TDC (3 ps a step) in ``tests/rtl/rxpll_logic_tb.sv``. The figures below come from that behavioural loop in Icarus (``tests/rtl/run.sh test`` on commit c135522), not from the project's Python model or the schematic.

.. list-table::
   :header-rows: 1

   * - Cold start
     - Cycles to tracking
     - DTC gain learned, model
     - Loop gain measured, model
   * - 18.03125, reset gain 700
     - 6161
     - 443.89, 443.67
     - 0.3843, 0.3852
   * - 17 + 1/65536
     - 6075
     - 470.99, 470.59
     - not printed
   * - 18.03125, DTC of 0.21 ps (1056 codes a period)
     - 6118
     - 1023.00 with cal_fail, 1056.37
     - not printed
   * - 18.03125, fine gain 0.91 MHz (30% low) and TDC step 3.9 ps (30% high)
     - 6294
     - not printed
     - 0.2080, 0.2074
   * - 18.6875, band steps of 150 and 70 MHz
     - 6205
     - not printed
     - not printed

Each is under the 7500 cycles (30 µs) of the start-up budget, and each ends locked. The walk toward mid-FINE at the last switch costs two cycles for the step it tests and declines, and one more for each step it takes. On the commit before it (25a3139) the first four cold starts took 6155, 6140, 6118 and 6213 cycles, and the one at 18.6875 took 6196 and ended in band 10 with FINE at 209. The last acquisition now starts in another band, which moved the cycles to tracking by −65 to +81, more than the walk itself. The figures also depend on what the testbench ran before each cold start. Training is 512 cycles longer than at N + 1/2 (see ``doc/failures/logic-training-forced-length.md``), which accounts for most of the 400 to 600 cycles that start-up gained. With the fine gain and the TDC step both 30% off, α is scaled from 0.200 to 0.277, so G = α·(loop gain) stays at 0.057, as at the nominal figures (0.200 times 0.288).

Acquisition gear
----------------

Inside every settling window the loop filter multiplies α by 4 and β by 16, so the integrator pulls FINE in quickly and the coarse phase recovers the slipped cycles. Acquisition is the one window that runs on the raw ALPHA and BETA presets, because the loop gain is only measured after it. The raw loop gain G = α·K·T_ref·T/step is about 0.055 at ss, 0.085 at tt and 0.12 at ff, and 0.04 in the testbench with the fine gain 30 % low and the TDC step 30 % high. With about 3.6 cycles of delay, x4/x16 peaks by 27 dB at 0.12 and the error rings at ±12 steps for longer than the 500-cycle limit, while x2/x8 is too slow at 0.04 to pull in half a band step. The failure note on the acquisition gear at ff has the table for each candidate gear.

So the sequencer watches the error during acquisition. Every time an error of 8 steps or more has the opposite sign to the last such error, it counts a reversal, and on the seventh it raises ``downshift``, which takes the gear to x2/x8 for the rest of the window. A pull-in flips at most three times on the linear loop up to G = 0.085, and the ringing at 0.12 flips about every 12 cycles, so at ff the downshift comes early in the window and at the lower gains never. For example, in the logic testbench at G = 0.120 (``tests/rtl/run.sh test`` on commit 979b743) every one of the eight starting phases downshifted and locked within 304 to 474 cycles of acquisition, where the same sweep without the downshift had missed three. The count is cleared whenever the state is not acquisition. Every other window (neighbours, upper bands, training and channel switches) runs on the scaled gains, where G is held at the nominal 0.057 and x4/x16 settles, so it never downshifts.

Coarse phase
------------

While the coarse phase is on (inside a settling window), ``tdc_decode`` keeps the difference between STOP cycles and reference cycles since the window opened. The error is overridden as follows, in this order:

#. Difference above zero (the DCO has gained a cycle): −16, early.
#. Difference below zero: +16, late.
#. No STOP in the cycle, or a STOP counted but not captured (SQ low at CKL): −16, early. Such a STOP fell in the TDC's clear window before the reference edge, so it would otherwise read as late whatever its sign.
#. Otherwise the TDC error.

The flag and the difference come from the same synchronised count sample as the error. A cycle with no STOP that leaves the difference at zero pays back an extra STOP from earlier, which is why it reads early.

In the logic testbench the DCO is moved by 0 to 3.5 ns in steps of 0.5 ns as acquisition begins, so STOP starts anywhere in the reference period, the clear window included. Every start locks within 376 to 610 cycles of acquisition and never falls back to band search (behavioural loop, Icarus). The same sweep at raw loop gains of 0.041 and 0.120 locks from all eight phases at 0.120, but at 0.041 the starts 2.5 and 3.5 ns late miss the window, with x4/x16 throughout. There the error stays at full scale for 150 to 250 cycles each way while FINE swings between about 40 and 200 codes, so a large starting phase at low gain needs a faster pull-in, which the gear cannot give. The testbench lists both as misses (``tests/rtl/run.sh test`` on commit 979b743).

Mode switches
-------------

A write of FCW in tracking starts a switch, and so does a channel written during start-up or during another switch, once tracking is reached. Lock falls on the very edge that writes the FCW register, because the register block hands the write strobe to the lock detector directly. The sequencer then computes, one after the other on its serial unit, the new DTC gain (gain·FCW_old/FCW_new, 22 cycles of product and 21 of division), the FINE prediction's product (22 cycles) and, if the switch enters fractional mode, the preload residue (code·2^24/gain_new, 43 cycles). FINE is predicted from the references of the last locked cycle and the slope from training, with the sum on the adder, and BAND and FINE then come from the learned tuning. When FINE falls outside 32 to 224 codes, BAND then moves one step at a time, four cycles a step. The adder first reads FINE of the faster band and then subtracts it from that of the slower band where both were learned (the neighbours at N or the upper bands at the training FCW), or takes the mean learned step elsewhere. The third cycle tests the step, and the fourth moves FINE by it.

The last switch of start-up walks further, toward mid-FINE, because tracking never moves BAND and the channel's band must leave FINE room for the ring's drift on both sides. In its third cycle the adder forms 2f − s for a step s up from FINE f (2f + s for a step down), and the step is taken only if it lands FINE nearer mid-code, which is when 2f − s is at least 256 codes (2f + s below 256). That walk ends at the first step that would not bring FINE nearer, so it costs two cycles for the step it declines. Every walk ends after eight steps or at band 0 or 31. Switches in tracking do not walk to mid-FINE, because a step past the bands that start-up learned is the mean step, and in the model at ff a switch from 16 to 16.96875 walked that way took 420 cycles to relock (``doc/failures/logic-switch-centre-relock.md``). The training switch leaves its learned band only when FINE would leave the DAC (0 to 255), because the slope is taken from that band's FINE at N.

The loop keeps running meanwhile, and the ordinary loss-of-lock detector stays armed. If it fires before the switch lands, the sequencer goes to band search at once. The switch itself lands on one CKL edge:

* The new gain is loaded one edge before, so the first new code already uses it.
* On the switch edge the accumulator takes the new FCW, FINE is loaded with BAND and the settling window opens.
* Entering integer mode holds the last DTC code, so START does not move.
* Entering fractional mode preloads the residue that the held code stands for, r = 1 − code/gain_new, computed signed and clamped at 0. A negative r would wrap to nearly 1 and make the first division one DCO period longer, a 236 ps STOP step from 16.5 to 16 + 31/32. The preload is read from the quotient, which stays in the serial unit until the switch lands.
* Between two fractional channels the accumulator simply runs on, which moves STOP by at most r·(T_new − T_old).

The gear, the coarse phase and the blanking of loss of lock end only after 64 cycles and once the error has held within ±2 codes for 16 cycles in a row. If that has not happened 500 cycles after the FCW write (the write's own cycle counted, so the sticky flag shows loss of lock on the 500th edge), loss of lock is raised and band search restarts. The switch itself takes about 70 to 115 of those cycles. The 64-cycle floor is there because a FINE or BAND write lands 2 to 3 ns into a division, so the step in STOP shows up a cycle later and can hold the TDC at full scale for a while after a first good reading.

.. list-table:: Switches in the logic testbench after the cold start at 18.03125, cycles from the landing of the switch (behavioural loop, Icarus, commit c135522)
   :header-rows: 1

   * - Switch
     - Cycles to lock
     - Loss of lock
   * - 18.03125 to 18.0
     - 128
     - no
   * - 18.0 to 18.5
     - 149
     - no
   * - 18.5 to 16.96875
     - 169
     - no
   * - 16.96875 to 16.0
     - 165
     - no
   * - 16.0 to 19.2
     - 181
     - no
   * - 19.2 to 17 + 1/65536
     - 167
     - no
   * - 17 + 1/65536 to 16.0
     - 165
     - no
   * - 16.0 to 16.96875
     - 153
     - no

Lock is never faster than 128 cycles, since the detector needs 128 cycles within ±2 codes. A further case goes from 16.25 through 16.0 to 19.2, moving the write to 16.0 by one cycle on each try until the code held at 16.0 stands for a negative residue at 19.2. On the eighth try the code is 475 at a new gain of 419.66, the preload clamps at 0, and the loop relocks in 178 cycles without loss of lock. In the stale-tuning case the DCO is moved by 300 MHz once the switch to 18.25 has landed (71 cycles after the write). Lock is low from the write on, loss of lock shows 500 cycles after the write, and band search restarts.

Relock against the model
~~~~~~~~~~~~~~~~~~~~~~~~

The relock sweep closes the loop around the edge-by-edge model instead of the behavioural loop. We ran ``relock_us`` and ``startup_us`` of ``rxpll.model.cosim`` (Verilator) on the model parameter sets ``tests/cases/model_tt.json``, ``model_ss.json`` and ``model_ff.json`` with the logic of commits c9055b6 and 980c25a. The figures come from the model, not the schematic. Relock is counted from the FCW write to the last cycle outside 5 ps, over N = 16 to 19 with f = 1/32, 1/2 and 31/32 (0.2 at N = 19) in both directions, so it includes the 70 to 115 cycles in which the switch is computed, and three more for every band step of the walk. Start-up is the cold start at 18.03125.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst relock, c9055b6
     - Worst relock, 980c25a
     - Worst switch
     - Start-up, c9055b6
     - Start-up, 980c25a
   * - tt
     - 0.640 µs (160 cycles)
     - 0.672 µs (168 cycles)
     - 16 to 16.96875
     - 24.69 µs
     - 24.52 µs
   * - ss
     - 1.440 µs (360 cycles)
     - 1.460 µs (365 cycles)
     - 19 to 19.03125
     - 27.09 µs
     - 27.08 µs
   * - ff
     - 0.628 µs (157 cycles)
     - 0.656 µs (164 cycles)
     - 17 to 17.96875
     - 25.82 µs
     - 25.58 µs

No switch raised loss of lock, and every switch ended on its channel's mean ratio, on both commits. Against the version before the serial FINE arithmetic (0.604, 1.432 and 0.728 µs) the relock of c9055b6 moved by at most 0.1 µs either way. The walk's two cycles a band step and the three-band comparison of the training switch add a few cycles, and the slope, now learned over the whole code range at N + 33/64, changes which switches are slowest. Start-up is 2.0 to 2.7 µs longer, most of it the longer training. The single serial unit, the learned tuning at u8.4 and the walk's third cycle a step of commit 980c25a (see the size budget below) moved the worst relock by at most 0.03 µs and start-up by at most 0.24 µs.

With the last switch of start-up walking to mid-FINE (commit c135522) we ran both again on the same parameter sets. Start-up took 25.300, 26.200 and 29.716 µs at tt, ss and ff, against 25.276, 26.176 and 29.428 µs before it (the fresh-clone CI of commit 447898d, whose logic is that of commit 6afb6d6, and at ff also our own run of 6afb6d6). At tt and ss the walk added 6 cycles. At ff it added 6 cycles before the switch landed and 66 more before lock, because the loop acquires the channel in another band, which leaves 0.28 µs of the 30 µs. The worst relock was 0.644 µs at tt and 0.664 µs at ff (both 16 to 16.96875) and 1.396 µs at ss (19 to 19.03125), against 0.628, 0.636 and 1.396 µs, and no switch raised loss of lock. Each walk step of a switch in tracking now spends one more cycle on its test, and we have not separated that from the other causes of the few cycles of difference.

A switch from N to N + 31/32 needs FINE 190 to 260 codes higher, which lands two or three bands above the start-up band. The model's band steps differ by up to a factor of four from one band to the next (about 30 to 150 codes at tt), so a walk by the mean step can pick the wrong band, which is why the two bands above the training band are learned. The slowest switches at ss are the first ones after the cold starts at 17 and 19, where the LMS and not the preset sets the relock.

Lock detection
--------------

Lock is declared after 128 cycles in a row within ±2 codes. Loss of lock is declared after 16 cycles in a row at full scale or with FINE at 0 or 255. It drops lock, and in acquisition, tracking or a switch from tracking restarts band search. Inside a settling window the 16-cycle test is blanked, and the window's 500-cycle limit raises loss of lock instead. Every loss of lock sets the sticky bit (STATUS bit 8 and the ``loss_of_lock`` pin) except those that start-up expects: while the sequencer learns a neighbouring band or one of the two bands above the training band, while it trains the DTC, and in start-up's own two switches, to the training channel and to the channel, which start from wherever the last learned band left FINE, possibly at a rail. A cold start therefore leaves the sticky bit low, and a loss in tracking or in a switch from tracking still sets it.

An FCW write in tracking (``drop``) clears lock on its own edge and starts the 500-cycle limit. Until the switch lands and opens the settling window, lock cannot return, and the ordinary detector keeps running. The settle pulse of the switch then keeps the limit counted from the write instead of starting it again.

DTC calibration
---------------

The LMS reads the residue of the division whose error it sees, which is the residue register delayed by three edges. A late error (positive) at a small residue means the gain is too low, and the update raises it. The regressor is centred on the exact mean residue of the fraction, r̄ = 1/2 − lsb(f)/2 with lsb(f) the weight of the fraction's lowest set bit, so a channel's own mean error cannot walk the gain. The step is a shift, μ = 2^−shift DTC codes, with the shift in LMS_STEP (reset 0, one code).

The sequencer decides when the LMS may learn and hands ``dtc_cal`` an enable that is already gated. It is on in training, and in tracking (or preset mode with ``preset_lms``) only where the residue sweeps its range within 64 cycles, that is where the fraction is not zero and its ten low bits are. Near an integer the residue hardly moves, and a sign-sign LMS there would walk away from the right gain. It is off in every cycle whose error is forced, which is while the coarse phase replaces the TDC sample or the acquisition gear is on (the settling window). Those errors say where the DCO is, not how long the DTC is, and at N + 1/2 the ±16 of the coarse phase used to drag the gain one way by tens of codes.

When an update or a rescaled load would take the gain past 1023 codes, ``cal_fail`` is raised and the last gain is held. Outside training the LMS then stops, and the loop still runs and locks with that gain. A later training runs the LMS anyway and clears ``cal_fail`` when it ends without another such update, which happens when band search restarts after a loss of lock. A start from idle clears it too. In the testbench a DTC step of 0.21 ps (1056 codes a period) raises ``cal_fail`` during training, holds the gain at 1023.0 and still locks at 18.03125, and in preset mode with the LMS on at 18.25 the gain goes from 700 to 562.76 against 560.

Preset mode
-----------

With the ``preset_mode`` bit set the sequencer skips start-up. Out of reset, or with ``start`` low, the loop is held at the preset registers: BAND and the integrator come from BAND and FINE (u8.16), the DTC gain from DTC_GAIN, and the accumulator runs the channel's FCW, so P and the code already follow the channel. The dither runs on the preset's fraction, so the held DCO sits on the preset's mean frequency. Writing ``start`` then runs the loop with α and β as written, without gear, coarse phase or LMS (unless the ``preset_lms`` bit is set). FCW writes take effect at once in this mode, without the switch procedure.

The loop bench uses this mode. ``benches/loop/loop_top.v`` compiles the logic with CONTROL = 0b010 and writes 0b011 over APB at CKL edge ENABLE_CYCLE − 1, so the first filter step lands on CKL edge ENABLE_CYCLE + 1 as it did with the earlier enable register. Its log line keeps the same nine columns, where the error column is now the error of the REF edge one cycle before its CKL edge.

Clock gating
------------

Over half of the flops belong to start-up: the sequencer's learned tuning, its switch engine and its serial unit. In tracking they hold still, so they run on ``work_clk``, whose gate opens only when something can change them: any state other than tracking, an FCW write or a channel that differs from the active one, loss of lock, ``start`` low, or reset. The first cycle of a switch is therefore clocked, and the gate closes again on the edge after the switch lands in tracking. The tuning references, which are taken again in every locked cycle of tracking, have a gate of their own on CKL that opens when they are taken, and each of the six learned tuning entries has one that opens when its band locks. These registers have one source each, so the gate also replaces a hold multiplexer on every bit. The registers have their own gate, open during an APB transfer, on the cycle after an FCW write (which clears ``fcw_written``), when a sticky status bit is to be set, and in reset.

The gates of the sequencer and of the registers also open in reset, because those registers reset on a clock edge (``doc/failures/logic-gated-clock-reset.md`` gives the earlier reason, a simulator that starts its flops at zero). The learned tuning entries and the references have no reset, so their gates stay shut in reset. ``clock_gate`` is a latch, transparent while the clock is low, and an AND in simulation, which Icarus, Verilator and the d_cosim wrapper all run. Under ``SYNTHESIS`` it instantiates the kit's ``ICGx1_ASAP7_75t_R`` with SE tied low. The flow needs the ICG cells off its don't-use list and the define passed to the slang front end.

Reset
-----

Most registers have no asynchronous reset. It is kept only where a register must hold its value while ``rst_n`` is low or runs on another clock: the two-flop reset synchroniser, the Gray counter on STOP, and the output registers of FINE, the DTC code and P. These 27 flops are ``DFFASRHQNx1`` in the layout, each with a tie cell on its unused pin. Every other register is a plain ``DFFHQNx1``, with or without a synchronous reset.

.. list-table::
   :header-rows: 1

   * - Reset
     - Registers
   * - Asynchronous
     - Reset synchroniser, STOP Gray counter, ``fine``, ``dtc_code``, ``p``
   * - Synchronous, on CKL with the synchronised reset low
     - Sequencer state, counters, flags and its other control registers, the serial unit's handshake, the register file, the lock detector, the calibration's gain and flags, the accumulator's residue, the dither state
   * - None, because each is loaded before it is read
     - Decoder sampling stages and its STOP difference, the STOP count's two samples, the LMS residue pipeline, the integrator and the output word, the serial unit's operands and working register, the sequencer's FINE target, step accumulator, α and β, the learned tuning and the references

This relies on the clock running in reset. The synchroniser keeps the internal reset low for two CKL edges after ``rst_n`` rises, and the sequencer's and registers' gates open while it is low, so every synchronous reset takes effect even if CKL only starts with the release. The decoder's two sampling stages fill from the TDC on those two edges, and the integrator loads the preset, which the sequencer selects in idle. The error reads zero while the internal reset is low, because the model harness reads it after one edge of reset (``doc/failures/logic-decoder-error-in-reset.md``). The STOP difference is cleared whenever the coarse phase is off, as it is in reset.

BAND, ENB, BYPASS, LOCK, LOSS_OF_LOCK and CAL_FAIL come from registers with a synchronous reset. At the port each goes through one gate that forces its reset value while the synchronised reset is low, so it holds that value from the moment ``rst_n`` falls, before any CKL edge. The gate's select is steady outside reset, so these outputs cannot glitch. Read data is zero while ``psel`` is low. Verilator reports the synchronised reset as used both synchronously and asynchronously (SYNCASYNCNET), and the warning is waived at its declaration since it falls at once and rises on a CKL edge.

In the flow bench the change took the routed block from 11,485 to 10,479 cells and from 1.84 to 1.77 mW, and the bench from 45.5 to 41.1 CPU-minutes under about the same load (runs of commits 6afb6d6 and c135522, see ``doc/flow.rst``).

The reset test (``tests/rtl/reset_test.sh``) prints ``reset_unknowns = 0`` on commit c135522, and every RTL testbench passes in Icarus and Verilator. The unit testbenches of the modules that now reset on an edge hold reset across one CKL edge before they check the reset values.

Size budget
-----------

The logic should stay within about 8,000 cells and 1.5 mW in the flow. ``tools/logic_cells.py`` gives a quick count per module: yosys with ``read_slang -D SYNTHESIS --keep-hierarchy``, ``synth -noabc``, then the flops and gates mapped by ``dfflibmap`` and ``abc`` onto the kit's typical RVT libraries with the flow's don't-use list. It runs in about a minute, with no placement or repair, so the flow bench's count will differ somewhat (on the logic of commit 6c8162a this count gave 18,531 cells, and the last flow run 17,543).

.. list-table:: Cells per module, quick synthesis of commits 6c8162a, 6fd73f0 and 980c25a, against the budget
   :header-rows: 1

   * - Part
     - Modules
     - Budget
     - Commit 6c8162a
     - Commit 6fd73f0
     - Commit 980c25a
   * - Sequencer with its serial unit
     - ``sequencer``, ``serial_multiply`` (with ``serial_divide`` up to 6fd73f0), its gates
     - 3,500
     - 10,088
     - 6,552
     - 5,285
   * - Registers
     - ``regs`` with its gate
     - 1,200
     - 742
     - 712
     - 712
   * - Tracking datapath
     - ``loop_filter``, ``dtc_cal``, ``dtc_code``, ``frac_accum``
     - 2,000
     - 6,901
     - 3,900
     - 3,903
   * - The rest
     - ``lock_detect``, ``tdc_decode``, ``stop_counter``, the top
     - 1,300
     - 800
     - 899
     - 897
   * - Total
     -
     - 8,000
     - 18,531
     - 12,063
     - 10,797

The sequencer is still half again over its budget. We took it down in steps that each kept the behaviour, and after every step the RTL testbenches passed in Icarus and Verilator (all but the Verilator lint of ``dtc_code_tb``, which fails on the testbench itself) and the logic bench (``signoff sim signoff/rxpll.toml logic --corner tt``) gave ``failures = 0`` and ``reset_unknowns = 0``. The counts below are the sequencer with its serial unit and gates, and the whole logic, from ``tools/logic_cells.py`` on each commit.

.. list-table:: Steps toward the sequencer's budget
   :header-rows: 1

   * - Commit
     - Change
     - Sequencer
     - Total
   * - 15f228a
     - Starting point, with a separate multiplier and divider
     - 6,552
     - 12,063
   * - d501d38
     - One serial unit forms every product and divides it in place, with a 21-quotient-bit division
     - 6,066
     - 11,575
   * - cd1824b
     - FINE at N for training kept in the step accumulator, and the preload residue read from the quotient
     - 5,982
     - 11,491
   * - cb2388a
     - Learned tuning, tuning reference and band step at u8.4
     - 5,786
     - 11,295
   * - 2cea6b6
     - Multiplication and division share one adder
     - 5,581
     - 11,090
   * - 5a0d24f
     - Both halves of a loop-gain trial through one adder
     - 5,504
     - 11,015
   * - c230a85
     - One table port into the learned tuning, so a walk step takes three cycles
     - 5,392
     - 10,903
   * - 5ee4411
     - Learned tuning entries and references each on a gated clock instead of hold multiplexers
     - 5,333
     - 10,847
   * - 980c25a
     - Nearer of b and b + 1 in band search from the sum of the two counts
     - 5,285
     - 10,797

The serial unit saved most. Its division now runs only the 21 quotient bits that the sequencer can use, so a division of the 40-bit product takes 21 cycles instead of 40, and a switch computes its product, division and FINE product one after the other in about the time the separate units took side by side. The learned tuning at u8.4 holds FINE to 1/16 of a code, far below what a preset needs, since the loop corrects several codes in its first cycles. A clock gate saved only where the register has one source. Gating α, β, FINE and the step accumulator, which each pick between several sources, saved nothing in a trial, and neither did reading the reference through the table port, so both were left out. Holding the multiplicand instead of latching it in the serial unit saved 20 cells in a trial and was also left out, because α and β could then change under an APB write during the scaling.

The shorter precision and the serial order cost little in relock and start-up. On the model parameter sets (``relock_us`` and ``startup_us``, Verilator, model not schematic) the worst relock at ss went from 1.440 µs to 1.400 µs with the serial unit (commit d501d38), stayed at 1.400 µs with the u8.4 tuning (commit cb2388a), and went to 1.460 µs (365 cycles, 19 to 19.03125) with the three-cycle walk step (commit c230a85), where it stayed at commit 980c25a, against 2 µs. Start-up at ss went from 27.09 µs to 26.88 µs, then 27.08 µs with the u8.4 tuning and at commit 980c25a, against 30 µs.

Trial syntheses with one part removed at a time show where the rest of the sequencer goes (on commits 5a0d24f to 980c25a): the neighbour learning about 540 cells, the upper bands 465, the loop-gain measurement with the scaling 440, the band search 420, the training band's choice 150 and the band walk 95. The flops are 447 (commit c230a85), and with their hold multiplexers and the kit's inverted flop outputs they make up about a quarter. The rest is next-state logic spread over the states, so the next step is still the structural one: a sequencer that steps a small table of operations on the adder and the serial unit instead of a case per state. The flow's cell count and power have not been measured on this version.

Co-simulation
-------------

``rxpll_cosim`` wraps the logic for ngspice's d_cosim with Icarus. Icarus co-simulation mishandles a port wider than 32 bits, so each side has two ports, which ngspice sees as one vector in declaration order. Every bridge and the d_cosim instance itself take an explicit delay near 10 ps, since the 1 ns default would move every write. The analog-to-digital bridges have equal low and high thresholds, because a dead band lets a slow CKL edge reach Icarus as 0, x, 1 and clock the logic twice. ``tests/rtl/cosim_smoke.cir`` runs a few cycles of the wrapper in preset mode and checks the reset values, the P and code sequence at 18.5, the error, the STOP flag and the output delay.

Tests
-----

``make test-rtl`` lints every module with Icarus ``-Wall`` and Verilator ``-Wall`` (any warning fails), runs every testbench in Icarus and Verilator, and runs the d_cosim smoke deck. Each testbench prints ``NAME: N passed, 0 failed``.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Cases
   * - ``frac_accum_tb``
     - Residue and P sequences, pairing of P and residue, integer mode, preload, write timing, clamp
   * - ``tdc_decode_tb``
     - Zero error in reset with the sampling stages filled on two edges, codes 0 to 32, reordering, bubbles, STOP flag, and the coarse phase with its ``forced`` flag: missing and extra STOPs, STOP in the clear window, off, and clear
   * - ``dtc_code_tb``
     - gain·(1 − r), saturation, rounding, hold
   * - ``dtc_cal_tb``
     - LMS step and sign with unequal residues in both orders three edges back, cal_fail on update and on load, no wrap below zero
   * - ``loop_filter_tb``
     - Proportional and integral steps, gear and its downshift, hold with offset, clamps, dither mean, fractional preset
   * - ``lock_detect_tb``
     - Lock at exactly 128, loss at exactly 16 (full scale and rails), blanking, settling at 64 and after 16 good cycles, timeout at 500, lock dropped on the write's edge with the detector armed until the settle, and the limit counted from the write with the settle 112 cycles later
   * - ``serial_multiply_tb``
     - Products of every sign in 22 cycles, both operands at their extremes, the gain and FINE products of a switch, random operands, operands changed as soon as start is taken, and on the sequencer's widths exact quotients of products in 22 + 21 cycles, the gain and residue quotients of a switch, the top bit set exactly from a quotient of 2^20, random operands and a zero divisor
   * - ``regs_tb``
     - Reset values, reads and writes, FCW limits refused with pslverr and without a write strobe, one strobe and one ``fcw_written`` pulse for each accepted FCW, read-only and unmapped addresses, sticky status
   * - ``sequencer_tb``
     - Idle and preset mode outputs, a 256-cycle bias wait, five 273-cycle band-search steps against a divider-rate model, BYPASS falling once on a clock edge and ENB still from search to acquisition, the gear's downshift on the seventh reversal of an error of 8 steps or more and not before, the loop-gain trial pattern and its result against a phase model, α and β scaling, both neighbours loaded from guesses inside the margins, the training switch to N + 33/64 with its FINE, gain and clamped preload, the LMS held while forced or in the gear, 2048 training cycles, the two upper bands loaded from guesses inside the margins, the channel switch, the references following every locked cycle with BAND still, integer mode, band search at once on loss of lock during a switch, and three more searches that keep b + 1 or b as it is nearer 256, with b + 1 measured before b or last
   * - ``rxpll_logic_tb``
     - Reset values, APB, open-loop pairing, preset-mode lock, LMS at 18.25, starting phases over a reference period, starting phases at raw loop gains of 0.041 and 0.120, cold start at 0.120, cold start at 18.03125, FCW refused in tracking, eight mode switches with their preloads, a switch into 19.2 whose preload clamps at 0, a switch with stale tuning that drops lock at the write and raises loss of lock 500 cycles after it, cold start with cal_fail, cold start at 17 + 1/65536, cold start with the fine gain and the TDC step 30% off, cold start at 18.6875 on uneven band steps that must end in the band nearest mid-FINE, unknown outputs
   * - ``rxpll_logic_reset_tb``
     - Every output bit known during and after reset

The synthesis check is ``python3 tools/logic_cells.py``, whose counts are in the size budget above.
