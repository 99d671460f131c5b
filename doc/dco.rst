DCO and bias cell
=================

The DCO is a current-starved ring of four pseudo-differential stages. The starving device feeds the ring's rail VR from the bias current, five binary capacitor bands on every ring node set the coarse frequency, and an 8-bit binary current DAC on VR sets the fine frequency. The bias cell makes the current for two DCOs (IB0 and IB1). Every transistor is a single 20 nm gate or a series stack of 20 nm gates, because ASAP7 draws one gate length (design rule GATE.W.1). Stacks are used only where speed does not matter: the bias cell, the mirrors, the starving device and the input diode.

Every figure on this page comes from the schematic on the kit's transistors with the stated wire loads. No layout is extracted.

Ring
----

Each stage is an inverter pair with cross-coupled keepers at half the inverter size, all SLVT and all single 20 nm devices. A two-high stack would cost about a quarter of the current and top the ring out near 4.2 GHz at ss. The stages run from VR, so the ring's current, and with it the frequency, follows the starving device.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - stage inverters (xpa, xna, xpb, xnb)
     - 336 fins SLVT, 20 nm
     - about 4 mA of ring current with VR near 0.35 to 0.45 V, which keeps the bias path's relative current noise low
   * - keepers (xpka, xnka, xpkb, xnkb)
     - 168 fins SLVT, 20 nm
     - half the stage, because at a third the ring can latch
   * - band switches xs0 to xs4
     - 7, 14, 28, 56, 112 fins SLVT
     - bit 0 has half the switch of bit 1, so it weighs half as much; an RVT switch let its capacitor's level creep after start
   * - band capacitors
     - 6 fF a unit, binary, 73 fF fixed
     - cfix sets the top band, the units set the span
   * - starving device
     - two 1680-fin SLVT gates in series on 43 Ω
     - 70 times the input diode
   * - input diode
     - two 24-fin SLVT gates in series on 3 kΩ
     - 0.15 V across the resistor at 50 µA
   * - DAC cells
     - 1 to 128 fins, single 20 nm
     - single devices, so no floating node is left when every switch is open

Bias input and filter
---------------------

The input diode, the starving device and the DAC's copy of the gate each sit on a source resistor with the same drop, about 0.15 V. They mirror by the ratio of their resistors and fins, and the resistor takes most of each device's transconductance. That cuts the current offset of the input diode, the noise of the starving device and the noise on VB that reaches the ring. The price is headroom, since VR has 0.15 V less room below the supply.

The starving gate VB is filtered by 1 MΩ and 30 pF (ideal parts). BYPASS shorts the resistor through the bias wait and band search, so VB settles within the wait. The DAC gate VD has its own 2 MΩ and 6 pF.

Bias cell
---------

Each output is the sum of two references:

- a constant-gm core (xpa, xpb, xna, xnb and rset), whose current goes as n·kT/q·ln 8 over rset and rises about 1.75 times from -40 to 125 C;
- a threshold-referenced core, in which xnt holds its own gate-source voltage across rvt through the follower xnf, so its current falls with temperature (by about a quarter over the same range).

An early ring of this redraw (1.6 mA), fed from an ideal current, slowed by 1.6 % from 25 to 125 C at tt and by 7 % from -40 to 125 C at ss, and hardly moved from 25 to 125 C at ff. We chose the ratio of the two outputs (77 fins of constant-gm mirror against 134 fins of threshold mirror in each output stack) so that the ring's frequency at a fixed code moves as little as we could get over -40 to 125 C at all three corners together. The mirrors of both cores and the outputs are four-high stacks, and the threshold core has its own start-up (xtsup, xtsdn, xtkick).

Second loop
-----------

IB1 is the bias output for a second DCO. The benches end it in a copy of the DCO's input diode, exactly as drawn in ``analog/dco.sp``, the subcircuit ``dco_input`` in ``benches/dco_input.sp``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Meaning
   * - VDD
     - supply of the stand-in
   * - IB
     - bias input, to be wired to IB1

Figures
-------

The dco bench (``signoff sim signoff/rxpll.toml dco --corner tt``, and ss and ff) on commit 54ede0c gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lowest frequency, band 0 at FINE 0 (GHz)
     - 2.8996
     - 2.3068
     - 3.5858
   * - highest frequency, band 31 at FINE 255 (GHz)
     - 6.5988
     - 5.3131
     - 7.9793
   * - least overlap of neighbouring bands (%)
     - 55.17
     - 47.13
     - 60.49
   * - narrowest band's FINE span, share of its centre (%)
     - 7.63
     - 6.46
     - 8.45
   * - fine gain near 4.8 GHz (MHz a code)
     - 1.539
     - 1.255
     - 1.662
   * - power of the bias cell and DCO near 4.8 GHz (mW)
     - 2.79
     - 2.32
     - 3.45
   * - gates off their final drive at the end of the bias wait, worst after BYPASS falls (%)
     - 0.245, 0.247
     - not run
     - not run

Neighbouring bands are 1.8 % apart at the bottom of the range and about 3.5 % at the top, where the fixed capacitance dominates. The bench at tt took 663 CPU-seconds, most of it in the start-up run, because the ring now runs during the bias wait and the run needs steps of 20 ps (see the failure note on the start-up run).

The crossings were run with the same command and ``--at temp=125 --at vdd=0.665`` at ff and ``--at temp=-40`` at ss, on commit 89fd29b, whose bias outputs had 78 and 132 fins in place of 77 and 134. At ff, 125 C and 0.665 V the lowest frequency is 3.609 GHz (4.325 GHz with the previous ring and bias). At ss and -40 C the highest frequency is 5.416 GHz.

Temperature
~~~~~~~~~~~

We ran the tuning deck at the code nearest 4.8 GHz with mid FINE at each corner, with the corner's temperature replaced by -40, 25 and 125 C (the ``.temp`` line of the header). The lock point may sit anywhere in that range, so the whole swing has to stay inside the FINE span left on one side of a mid-FINE lock point, which is half the band's FINE span less half a band step.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - -40 C
     - 25 C
     - 125 C
     - swing
     - room
   * - tt, BAND 22 FINE 128
     - 4.7945 GHz
     - 4.8516 GHz
     - 4.8536 GHz
     - 1.22 %
     - 2.59 %
   * - ss, BAND 29 FINE 128
     - 4.8839 GHz
     - 4.8739 GHz
     - 4.8185 GHz
     - 1.34 %
     - 1.63 %
   * - ff, BAND 12 FINE 128
     - 4.6945 GHz
     - 4.7837 GHz
     - 4.8220 GHz
     - 2.67 %
     - 3.36 %

These runs are on commit 54ede0c, in the tuning deck of the dco bench with the corner's supply and passives. The room is taken at the band of each row (half of its FINE span less half of the larger step to a neighbour). The swing stays inside it at every corner, with the least margin at ss, where 4.8 GHz falls in the top bands and their steps are largest. Fast parts want less of the constant-gm share and slow parts more (with 78 and 132 fins the swing was 1.02 % at ss and 3.05 % at ff), so the mix is a compromise between ff and ss. With the constant-gm reference alone the old ring moved by 18 % over the same range.

Mismatch
~~~~~~~~

We ran the tuning deck with ``.param mismatch=1`` and ``.option seed=N`` for seeds 1 to 16, at the code of the temperature table, on commit 54ede0c. These are the draws of our own deck, not those of the phases bench, and every device of the deck draws an offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - rms
     - slowest seed
     - fastest seed
   * - tt
     - 3.44 %
     - -7.02 %
     - +3.83 %
   * - ss
     - 1.98 %
     - -4.37 %
     - +2.03 %
   * - ff
     - 4.82 %
     - -8.78 %
     - +5.55 %

At tt the bias cell alone (mismatch off in the DCO) gives 3.39 % rms, and the DCO alone, with its input diode, ring and DAC, 1.10 %. The input diode no longer leads, and the bias cell's threshold-referenced mirrors are now the largest part. With the fastest seed the lowest frequency at ff becomes about 3.79 GHz, and at ff, 125 C and 0.665 V about 3.81 GHz. With the slowest seed the highest frequency at ss becomes about 5.08 GHz, and at ss and -40 C about 5.18 GHz. Seeds were not run at the crossings themselves.

Bias-path noise
~~~~~~~~~~~~~~~

The bias path's noise reaches the ring as current noise in VR. We held the ring nodes and VR at the balanced operating point of a code between 4.5 and 4.8 GHz and ran .noise on the current in the source that holds VR, leaving out the ring's own devices, as the noise measurement of the model does. At 3 MHz that current noise, relative to the ring current squared, is 1.9e-17 /Hz at tt on commit 89fd29b, against 1.7e-16 /Hz for the previous ring and bias (2.3e-17 against 1.4e-16 at ss, 1.5e-17 against 2.4e-16 at ff). The 43 Ω resistor under the starving stack is now the largest part (about half), ahead of the starving stack itself and the DAC's top cell.

We weighted both spectra with a second-order high-pass at 2 and 3 MHz over 1/f² and took the ratio of the integrals. Scaled from the model's bias-path jitter of the previous design (1.96, 1.56 and 2.58 ps at tt, ss and ff), that gives about 0.58 to 0.64 ps at tt, 0.59 to 0.63 ps at ss and 0.58 to 0.65 ps at ff. This assumes that a relative change of ring current moves the frequency as much as before, and it is an estimate, not a model run.

What was not run
~~~~~~~~~~~~~~~~

The model bench, the phases bench and the loop bench were not run on this DCO. The start-up transient was run at tt only, as the bench does. The crossings were run on commit 89fd29b only, and the temperature runs and seeds were not combined.
