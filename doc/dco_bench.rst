Oscillator bench
================

The dco bench runs the ring of ``analog/dco.sp`` on transistors with the bias cell and the eight phase buffers, each buffer loaded by four lane samplers and an inverter that stands in for the divider or retimer clock input. Every run holds one code, set by DC sources through 1 kΩ, and lasts 0.7 ns, in which we count whole periods of the eight ring nodes from 0.25 ns on. The bench measures band 0 to 31 at FINE 0 and 255, from which come the range, the band overlap and the narrowest band, and two codes 64 apart around 4.8 GHz, which give the fine gain (``kdco_mhz_per_code``) and the power. At tt it also runs the start-up of the bias and its filter bypass. Beyond those, it runs three cases at its own corner, described below: the drift over temperature, the range at the crossings of the corner ranges, and a second oscillator on the bias cell's IB1.

Every figure on this page comes from the schematic, in ``signoff sim signoff/rxpll.toml dco --corner CORNER`` on commit 7b0ff92, with the oscillator and bias cell on 20 nm gates and the bias's threshold-referenced share, unless it names another run. At ff that run stopped in the tuning table, because the period at band 31 and FINE 255 still drifted by 0.4 % at the end of its window (failure note "Oscillator bench: the top code still settling at ff"). The ff figures of the three cases below come from the same functions run on their own from Python, with the header, netlist and tuning table of that run (the top code left out), on the same commit.

Settings away from the corner
-----------------------------

The corner header sets the temperature with ``.temp`` and the supply and passives with ``.param`` lines (``vdd``, ``r_scale``, ``c_scale``). For a run at another setting, the bench writes a small header into the run's folder that includes the corner's own and then repeats the lines it changes, for example:

::

   * corner ff with temp 125, vdd 0.665
   .include ".../ff/header.spice"
   .temp 125
   .param vdd=0.665

ngspice takes the last ``.temp`` line of a deck, and the last definition of a parameter is the one that every expression uses, inside subcircuits too. We checked the second with a deck whose resistor sat in a subcircuit defined before the new ``.param`` line. The ordinary tuning deck (``benches/dco/tuning.sp``) then runs under that header, so the circuit is exactly that of the corner's own tuning table.

Every run with a new temperature checks its own log, which must show exactly one analysis at that temperature ("Doing analysis at TEMP = 125.000000"). At ss and ff one of the two drift temperatures is the corner's own, and the run under the new header gave the corner's figure to the last digit (4.669547 GHz at ss and 4.629135 GHz at ff). On the oscillator before its redraw, the frequency of the drift code moved by 13 to 22 % between the two temperatures, so the setting plainly takes.

Each setting with a new temperature or supply finds its own two seed operating points, with the bias cell first, as every corner does. Newton from the seeds of another temperature failed at ss (failure note "Oscillator drift runs: no operating point at -40 C from the seeds of 125 C"). Where only r_scale and c_scale change, the corner's own seeds are used, because the seed at the top code takes 45 s at ff with high passives. Should the runs fail from those, they start over from their own. Before the redraw the two starts gave the same frequencies within 0.01 % at tt (commits 8d99f41 and 96ee482).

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
     - 20
     - 4.5581
     - 4.6159
     - 4.6271
     - 2.59
     - 2.89
     - 1.496
     - 1.092
   * - ss
     - 28
     - 4.7170
     - 4.6695
     - 4.6695
     - 1.59
     - 1.91
     - −1.017
     - 0.570
   * - ff
     - 11
     - 4.6291
     - 4.6291
     - 4.7611
     - 3.33
     - 3.51
     - 2.850
     - 0.479

Every corner keeps a margin, of 0.5 to 1.1 %. At ff the ring still gains 2.9 % from −40 to 125 °C, and at ss the code runs slower when hot. The oscillator before its redraw, whose ring current followed the constant-gm bias alone, moved by 18.5, 13.3 and 22.4 % at tt, ss and ff and gave −15.9, −11.8 and −19.6 % (commit 96ee482).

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
     - 2.8262 to 6.3243
   * - tt
     - tt_r_low_c_high
     - r_scale 0.85, c_scale 1.10
     - 3.0462 to 6.9998
   * - ss
     - ss_cold
     - −40 °C
     - 2.2923 to 5.4328
   * - ss
     - ss_passives_low
     - r_scale 0.85, c_scale 0.90
     - 3.1157 to 6.6082
   * - ff
     - ff_hot_low
     - 125 °C, 0.665 V
     - 3.6336 to 7.7865
   * - ff
     - ff_passives_high
     - r_scale 1.15, c_scale 1.10
     - 2.5070 to 6.0142

So ``f_low_crossing_ghz`` is 3.0462, 3.1157 and 3.6336 GHz at tt, ss and ff, and ``f_high_crossing_ghz`` 6.3243, 5.4328 and 6.0142 GHz, each inside the specification's 4.0 and 4.8 GHz. The bottom at ff, 125 °C and 0.665 V, which was 4.325 GHz before the redraw (failure note "Oscillator: the range moves up at fast, hot and low supply"), now keeps 0.37 GHz, and the top at ss and −40 °C keeps 0.63 GHz.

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
     - 21, 170
     - 4.2343
     - +5.7
     - −0.5
     - 5.7
     - 0.018
     - −4.9
   * - ss
     - 29, 111
     - 3.3753
     - +1.7
     - −4.4
     - −4.4
     - −0.017
     - +8.0
   * - ff
     - 13, 116
     - 5.2207
     - −13.8
     - −2.0
     - −13.8
     - not run
     - −5.3

At ff the tuning run stopped before it measured the fine gain, so the step is given in ppm only. Every step is 14 ppm or less, of the order of what the run resolves (the halves of the first window differ by 5 to 8 ppm), so a step of the second loop's BYPASS moves this ring by less than a few tens of ppm, a small fraction of one FINE code. In the ff run before the redraw (commit 96ee482), IB1 moved by up to 6.2 mV at each edge of BYPASS and IB0 by up to 0.24 mV, and both came back within 0.02 mV before the next window started, 0.5 ns later. The steps were as small then (at most 5.3 ppm). The first oscillator's 1 MΩ and 15 pF filter leaves almost nothing of that at the starving gate. Note that the run covers the coupling through the bias alone, since every supply is an ideal source.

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

The three cases described here took 35.6 s of CPU at tt (14.8 s for the drift, 6.1 s for the crossings and 14.7 s for the second oscillator) and 37.6 s at ss (10.7, 12.9 and 14.0 s). At ff the signoff run stopped before them, and a scratch merge of the redraw's first commit (89fd29b) onto this branch gave 51.9 s (13.9, 12.9 and 25.1 s). The whole bench took 687.9 s at tt and 197.6 s at ss. Most of the time at tt is the start-up transient of the redrawn bias and filter. The bench's time moves by 10 % or more from one run to the next with the load on the machine.
