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

The ring alone, fed from an ideal current, slows as it heats at every corner. We chose the ratio of the two outputs so that the ring's frequency at a fixed code moves as little as we could get over -40 to 125 C at all three corners together. Every core and output device is a four-high stack, and the threshold core has its own start-up (xtsup, xtsdn, xtkick).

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
