Loop logic
==========

The logic runs on CKL, the inverted reference, so it samples the TDC 2 ns after each REF edge, when every latch has decided. Its only clock crossing is a 4-bit Gray counter clocked by STOP and sampled through two flops. The modules in ``rtl/`` are described in their own headers. This note gives the rules of the parts that act outside one module, and of the parts that are not built yet.

Built
-----

.. list-table::
   :header-rows: 1

   * - Module
     - Job
   * - ``frac_accum``
     - First-order accumulator on a 16-bit fraction, one reference cycle ahead. The carry picks N or N+1, and P = N − 16 goes to the MMD's own register, which loads it at the divider's output edge.
   * - ``tdc_decode``
     - Reorders the 32 latch outputs by threshold and counts ones, which tolerates bubbles. The error is the count less 16, saturating at ±16 in 6 bits, with a flag when STOP was not captured in the cycle.
   * - ``dtc_code``
     - DTC code = gain·(1 − r), where r is the residue of the division that the code corrects. The gain is a preset register until the LMS is built.
   * - ``loop_filter``
     - Proportional-integral filter with a per-cycle gain near 0.06. FINE is the integer part of the filter output, dithered by a second-order ΣΔ of its fraction.
   * - ``rxpll_logic``
     - Preset registers and the write port, around the modules above.

Timing at the ports
-------------------

Every output of ``rxpll_logic`` is a register on CKL. The table gives what each output holds after CKL edge k, which rises 2 ns after REF edge k.

.. list-table::
   :header-rows: 1

   * - Output
     - Value after CKL edge k
   * - ``p``
     - Modulus of the division that ends at REF edge k+2
   * - ``dtc_code``
     - Code for REF edge k+1
   * - ``error``
     - TDC sample taken at CKL edge k, less 16
   * - ``fine``
     - Filter output from the error sampled at CKL edge k−1
   * - ``stop_missing``
     - Flag of the sample taken at CKL edge k−1, one edge after its error, because the STOP count crosses through two flops
   * - ``band``
     - Preset register

While ``rst_n`` is low every output holds its preset, ``error`` is 0 and ``stop_missing`` is 1. Reset is released on the second CKL edge.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Format
     - Reset value
   * - 0
     - FCW
     - u5.16, integer part clamped to 16..19
     - 18.5
   * - 1
     - BAND
     - 5 bits
     - 16
   * - 2
     - FINE_PRESET
     - 8 bits, the integrator's start, loaded while the loop is disabled
     - 128
   * - 3
     - DTC_GAIN
     - u11.8, DTC codes per DCO period
     - 700.0
   * - 4
     - ALPHA
     - u4.12, FINE codes per TDC step
     - 0.200
   * - 5
     - BETA
     - u0.16, FINE codes per TDC step per cycle
     - 0.0030
   * - 6
     - LOOP_ENABLE
     - 1 bit
     - 1

The reset values are module parameters, so a bench can compile the logic with its own presets (``iverilog -P``).

Co-simulation
-------------

``rxpll_cosim`` wraps the logic for ngspice's d_cosim with Icarus. Icarus co-simulation mishandles a port wider than 32 bits, so each side has two ports, which ngspice sees as one vector in declaration order. Every bridge and the d_cosim instance itself take an explicit delay near 10 ps, since the 1 ns default would move every write. The analog-to-digital bridges have equal low and high thresholds, because a dead band lets a slow CKL edge reach Icarus as 0, x, 1 and clock the logic twice.

Rules for the parts still to come
---------------------------------

These parts are listed in ``signoff/pending`` until they are built. Each rule below comes from a case that failed on paper (see ``doc/design_review.rst``) and is part of the part's definition.

Sequencer
   The bias wait bypasses the DCO's bias filter resistor, because the filter's time constant (at least 1.6 µs, 2.0 µs with slow passives) is longer than the 256-cycle wait. Band search may start only once the filter is back in and the gate bias is within 1% of its final value. The model's cold start includes the filter's settling.

Coarse phase
   While the count difference between STOP and reference cycles is not zero, the TDC is overridden by full scale of the right sign. When the difference is zero and the STOP-missing flag is set, full scale early is forced, since a STOP lost in the clear window reads as late whatever its sign. The flag comes from the same synchronised count sample as the difference. The logic bench sweeps the starting phase over a whole reference period.

Mode switch and loss of lock
   Lock is deasserted when a switch begins. Loss of lock is blanked while the switch settles, for at most 500 reference cycles (2 µs). On timeout loss of lock is reported and band search restarts. The logic bench includes a switch with a deliberately wrong preset.

DTC gain training
   The gain is trained at a fraction near 1/2 on a ratio within 16 to 19.2 (18.5 when N = 19), whatever the channel, and then rescaled by the channel's FCW. The logic bench includes a cold start at FCW = 17 + 1/65536.

Agreement of model and transistors
   The agreement figure is the difference in phase error at the tenth cycle after the step, divided by the correction that the model has made by then. The measurement is tested with a response of half the model's gain, which must fail the 20% limit.
