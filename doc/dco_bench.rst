Oscillator bench
================

The dco bench runs the ring of ``analog/dco.sp`` on transistors with the bias cell and the eight phase buffers, each buffer loaded by four lane samplers and an inverter that stands in for the divider or retimer clock input. Every run holds one code, set by DC sources through 1 kΩ, and lasts 0.7 ns, in which we count whole periods of the eight ring nodes from 0.25 ns on. The bench measures band 0 to 31 at FINE 0 and 255, from which come the range, the band overlap and the narrowest band, and two codes 64 apart around 4.8 GHz, which give the fine gain (``kdco_mhz_per_code``) and the power. At tt it also runs the start-up of the bias and its filter bypass. Beyond those, it runs three cases at its own corner, described below: the drift over temperature, the range at the crossings of the corner ranges, and a second oscillator on the bias cell's IB1.

Every figure on this page comes from the schematic, in ``signoff sim signoff/rxpll.toml dco --corner CORNER`` on commit 96ee482, on the present oscillator and bias cell.

Settings away from the corner
-----------------------------

The corner header sets the temperature with ``.temp`` and the supply and passives with ``.param`` lines (``vdd``, ``r_scale``, ``c_scale``). For a run at another setting, the bench writes a small header into the run's folder that includes the corner's own and then repeats the lines it changes, for example:

::

   * corner ff with temp 125, vdd 0.665
   .include ".../ff/header.spice"
   .temp 125
   .param vdd=0.665

ngspice takes the last ``.temp`` line of a deck, and the last definition of a parameter is the one that every expression uses, inside subcircuits too. We checked the second with a deck whose resistor sat in a subcircuit defined before the new ``.param`` line. The ordinary tuning deck (``benches/dco/tuning.sp``) then runs under that header, so the circuit is exactly that of the corner's own tuning table.

Every run with a new temperature checks its own log, which must show exactly one analysis at that temperature ("Doing analysis at TEMP = 125.000000"). At ss and ff one of the two drift temperatures is the corner's own, and the run under the new header gave the corner's figure to the last digit (4.599221 GHz at ss and 4.627112 GHz at ff). The frequency moves by 13 to 22 % between the two temperatures, so the setting plainly takes.

Each setting with a new temperature or supply finds its own two seed operating points, with the bias cell first, as every corner does. Newton from the seeds of another temperature failed at ss (failure note "Oscillator drift runs: no operating point at -40 C from the seeds of 125 C"). Where only r_scale and c_scale change, the corner's own seeds are used, because the seed at the top code takes 45 s at ff with high passives. Should the runs fail from those, they start over from their own. The two starts gave the same frequencies within 0.01 %.

Drift over temperature
----------------------

Band search picks the band whose lock point sits nearest mid-FINE, and from there the fine range must cover the ring's drift over the whole temperature range, because tracking never steps the band. The drift case checks this at one code. We take the band whose frequency at FINE 128 lies nearest 4.625 GHz, at the corner's own temperature, and measure that code at -40 and 125 °C. The neighbouring bands at FINE 128 are measured as well, since they set the band step.

With f(b, k) the frequency at band b and FINE k at the corner's own temperature, the spans left above and below a lock point are

* up = (f(b, 255) − f(b, 128) − (f(b+1, 128) − f(b, 128)) / 2) / f(b, 128),
* down = (f(b, 128) − f(b, 0) − (f(b, 128) − f(b−1, 128)) / 2) / f(b, 128).

Half a band step is taken off each side because band search leaves the lock point up to half a step from FINE 128. At band 0 or 31 the one step that exists is used on both sides. The loop can lock at any temperature and the temperature can then move either way, so each side must cover the whole swing of the code's frequency over the temperatures measured (−40 °C, the corner's own and 125 °C), swing = (f_max − f_min) / f(b, 128). The figure is

   ``drift_margin_pct`` = 100 · (min(up, down) − swing),

which must not be negative. ``drift_pct`` is the signed change from −40 to 125 °C, also in % of f(b, 128). The FINE gain changes with temperature as well, and the spans are read at the corner's own temperature only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - f at −40 °C (GHz)
     - at the corner (GHz)
     - at 125 °C (GHz)
     - up (%)
     - down (%)
     - ``drift_pct``
     - ``drift_margin_pct``
   * - tt
     - 15
     - 4.1373
     - 4.6204
     - 4.9902
     - 3.28
     - 2.60
     - 18.459
     - −15.857
   * - ss
     - 20
     - 3.9882
     - 4.5992
     - 4.5992
     - 1.51
     - 2.48
     - 13.286
     - −11.777
   * - ff
     - 13
     - 4.6271
     - 4.6271
     - 5.6645
     - 3.07
     - 2.81
     - 22.421
     - −19.606

The present oscillator misses by far. Its ring current follows the constant-gm bias, which rises 1.7 times from −40 to 125 °C, so the code moves by 13 to 22 %, while 1.5 to 3.3 % of fine range is left beside a lock point.

Range at the crossings
----------------------

The crossings of the corner ranges are those of the design note "Corner crossings", and each corner runs the two that belong to it. Both ends of the range, band 0 at FINE 0 and band 31 at FINE 255, are measured at each, because the resistors act through the bias current as well as through the wires, and at tt the crossing with r_scale 0.85 and c_scale 1.10 raises both ends. ``f_low_crossing_ghz`` is the highest bottom of the range over the corner's crossings and ``f_high_crossing_ghz`` the lowest top, and the bench prints which crossing gave each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing
     - Setting
     - Range (GHz)
   * - tt
     - tt_r_high_c_low
     - r_scale 1.15, c_scale 0.90
     - 3.1368 to 6.4090
   * - tt
     - tt_r_low_c_high
     - r_scale 0.85, c_scale 1.10
     - 3.6258 to 7.3204
   * - ss
     - ss_cold
     - −40 °C
     - 2.5656 to 5.4902
   * - ss
     - ss_passives_low
     - r_scale 0.85, c_scale 0.90
     - 3.9107 to 6.7103
   * - ff
     - ff_hot_low
     - 125 °C, 0.665 V
     - 4.3250 to 7.8297
   * - ff
     - ff_passives_high
     - r_scale 1.15, c_scale 1.10
     - 2.4566 to 5.6443

So ``f_low_crossing_ghz`` is 3.6258, 3.9107 and 4.3250 GHz at tt, ss and ff, and ``f_high_crossing_ghz`` 6.4090, 5.4902 and 5.6443 GHz. The bottom of the range misses the specification's 4.0 GHz at ff, 125 °C and 0.665 V, as the crossing runs found before (failure note "Oscillator: the range moves up at fast, hot and low supply"). Every other end is inside its limit, the bottom at ss with low passives by only 2 %.

Second oscillator on IB1
------------------------

``benches/dco/second_loop.sp`` holds the bias cell with this loop's oscillator on IB0, at the code nearest 4.8 GHz with its phase buffers and lane loads as in the tuning deck, and a second oscillator on IB1 in place of the stand-in that ends IB1 in the oscillator fixture. The second one has its own supply, no phase buffers, and 1 fF on each ring node, and sits at band 16 and FINE 128. Both rings get a 1 fC kick, the second 50 ps after the first. The first oscillator's filter is in place, as in tracking. The second one's BYPASS rises at 2.5 ns and falls at 4.0 ns, each edge over 20 ps through 1 kΩ, and the run ends at 5.5 ns.

We measure the first ring over three windows of 1 ns, before the rise (1.5 to 2.5 ns), while BYPASS is high (3.0 to 4.0 ns) and after the fall (4.5 to 5.5 ns), and print the change between each window and the next, in ppm and in FINE codes at the corner's ``kdco_mhz_per_code``. ``second_loop_step_ppm`` is the larger of the two steps. The first window starts 1.5 ns after the kick because at ss the ring was still settling until then (failure note "Second oscillator case: a frequency step that was the first ring still settling"). The change between the two halves of the first window shows what the run resolves at all.

.. list-table::
   :header-rows: 1

   * - Corner
     - First ring (band, FINE)
     - Second ring (GHz)
     - At the rise (ppm)
     - At the fall (ppm)
     - ``second_loop_step_ppm``
     - In FINE codes
     - Halves of the first window (ppm)
   * - tt
     - 17, 136
     - 4.9738
     - +5.3
     - −2.2
     - 5.3
     - 0.018
     - +5.2
   * - ss
     - 22, 135
     - 4.4968
     - +3.0
     - +0.2
     - 3.0
     - 0.013
     - +4.7
   * - ff
     - 15, 114
     - 5.2521
     - +2.2
     - −5.0
     - −5.0
     - −0.016
     - −29.5

No step rises above the run's own resolution, so a step of the second loop's BYPASS moves this ring by less than a few tens of ppm, a small fraction of one FINE code. In the ff run, IB1 moves by up to 6.2 mV at each edge of BYPASS and IB0 by up to 0.24 mV, and both come back within 0.02 mV before the next window starts, 0.5 ns later. The first oscillator's 1 MΩ and 15 pF filter leaves almost nothing of that at the starving gate. Note that the run covers the coupling through the bias alone, since every supply is an ideal source.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``drift_pct``
     - change of the drift code's frequency from −40 to 125 °C, in % of its frequency at the corner
   * - ``drift_margin_pct``
     - the narrower FINE span left beside a mid-FINE lock point less the swing over temperature, in %
   * - ``f_low_crossing_ghz``
     - highest frequency of band 0 at FINE 0 over the corner's crossings
   * - ``f_high_crossing_ghz``
     - lowest frequency of band 31 at FINE 255 over the corner's crossings
   * - ``second_loop_step_ppm``
     - largest step of the first ring's frequency when the second oscillator's BYPASS rises or falls
   * - ``second_loop_step_codes``
     - the same step in FINE codes

CPU time
--------

The bench took 113.7, 107.5 and 165.5 s of CPU at tt, ss and ff in the runs above, of which the three cases described here take well under a minute. At ff, where they cost most, a later run (commit 3f98513, same figures) gave 10.8 s to the drift case, 10.7 s to the crossings and 22.2 s to the second oscillator. The whole bench's time moves by 10 % or more from one run to the next with the load on the machine.
