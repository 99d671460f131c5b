# A second loop on the shared bias cell

The bias cell has two equal outputs, each the sum of a constant-gm current and a threshold-referenced current, drawn as four-high stacks of 20 nm devices (``doc/dco.rst``). IB0 feeds this loop's DCO and IB1, a pin of the macro, a second loop's DCO. Each DCO closes its input with a diode (two stacked 24-fin SLVT devices on a 3 kΩ source resistor to VDD). It filters the starving gate (1 MΩ and 30 pF) and, behind a mirror, the fine DAC's gate (2 MΩ and 6 pF). ENB turns off both cores and both outputs together.

The dco bench's second-loop case puts a second DCO on IB1 (last section). The other figures below come from single-loop runs.

## What IB1 draws

The dco bench's fixture ends IB1 in a copy of the DCO's input diode on a separate supply, which it shares only with the idle lane samplers and AUX loads. The table gives the operating point of that fixture in the dco bench of the fresh-clone CI run of commit 80e5a00 (schematic, band 17 at FINE 0). The supply current is an upper bound on IB1, and four times the core current (its source voltage over the 7.6 kΩ resistor, times r_scale) is what an ideal mirror would give.

| Corner | IB1 node (V) | IB0 node (V) | Supply of the IB1 diode (µA) | Four times the core current (µA) |
|---|---|---|---|---|
| tt | 0.288 | 0.288 | 39.4 | 41.1 |
| ss | 0.250 | 0.250 | 44.1 | 47.3 |
| ff | 0.325 | 0.325 | 36.8 | 37.6 |

So a second DCO draws about 40 µA through IB1, and its input node sits where this loop's does. Near weak inversion the core's current follows kT/q over its resistor. For example, 125 °C and a 15 % higher resistor at ss give 1.16 times the tt current, and the run gave 1.15.

## IB1 at the top level

IB1 is a pin of the rxpll macro, next to ENB, and the macro holds only the 1 fF load of its route. Whatever ends the pin belongs to the second loop. In the loop bench the pin goes to a stand-in of a second DCO's input on the same VDD, in the bias point deck and in every transistor deck, so the power figure includes the roughly 40 µA of IB1 as it would on a chip with two loops on one supply.

The table gives the bias point deck of `signoff sim` of the loop bench at tt (schematic) before and after the change.

| Commit | Load on IB1 | IB1 node (V) | IB0 node (V) |
|---|---|---|---|
| 6afb6d6 | 4-fin diode at 40 nm inside the macro | 0.154 | 0.288 |
| 8aea21a | stand-in on the pin | 0.270 | 0.288 |
| 159a21d | the DCO's own input stand-in on the pin, after the DCO and bias cell moved to 20 nm | 0.237 | 0.237 |

On commit 8aea21a the stand-in was a stack of two 16-fin 20 nm PMOS devices, the 20 nm form of the DCO's 40 nm input diode of that time. Since the DCO moved to 20 nm gates, the loop bench uses the same stand-in as the dco benches, which copies the DCO's input (two stacked 24-fin SLVT devices on a 3 kΩ source resistor), and the two outputs then sit within 10 µV of each other. The first loop does not depend on the load, because VN is set by the core alone, and IB0 stayed at 0.288 V with either load on the earlier cell.

## Noise of the shared cell

The model's bias source is the noise of every device outside the ring stages that reaches the starved rail VR, which is the bias cell, the starving device, the DAC and the two filter resistors (see the design note "Noise sources of the loop", section "Noise currents at held instants"). With two loops on the cell it splits in two parts.

- The core (the two branches, the 7.6 kΩ resistor and the start-up devices) sets VN, which both outputs mirror. Its noise reaches both loops and is the same in both.
- Each loop's output device, input diode, filter resistors, starving device and DAC belong to that loop alone, and their noise is independent between the loops.

The jitter of each loop does not change when a second loop shares the cell. The noise run behind the model already had IB1 in a copy of a DCO input, and the model's jitter row counts the whole bias source. In the model bench of the run named above, the bias source alone gave 1.960, 1.557 and 2.577 ps rms at tt, ss and ff, against 2.875, 2.485 and 3.327 ps with every source (model, 10 kHz to 100 MHz at 4.625 GHz).

What changes is the relation between the two loops. The core's part of the bias noise is correlated, so it must not be taken as independent where the two clocks meet. In the difference of the two outputs' time errors (for example where data moves from one cluster's clock to the other's) it cancels as far as the two loops respond alike, and in their sum it adds in amplitude. Two loops with the same gains on the same channel respond almost alike. Loops on different channels sit in different bands with other loop gains, and less of it cancels.

Here is an example at tt, taking the sources as adding in power and the whole bias term as common, which is the upper bound. Each loop then has 2.10 ps of independent noise and 1.96 ps of common noise. Two independent loops would differ by 4.07 ps rms. Two alike loops differ by 2.97 ps, because the common part cancels, and their sum holds 4.92 ps. The real common share lies below that bound and has not been measured with the present filter. With the first filter (2 MΩ and 1.5 pF) the bias cell gave 38, 8 and 3 % of VR's noise current at 10 kHz, 100 kHz and 1 MHz at the first held instant of the tt noise run, but the present resistor's noise above the corner is 17 dB lower, so those shares no longer hold.

## What a user must keep

**The enable.** ENB is one pin for the cell and both outputs. Each loop's logic drives its enable output high while it is idle (in reset, or with `start` clear outside preset mode), and that would stop the other loop's ring as well. ENB must therefore be low while either loop runs, which the AND of the two logics' active-low enables gives. A loop that starts while the other is running still waits its 256 cycles of bias wait, which does no harm.

**The filter.** The cell has no filter of its own, so each DCO's RC filter is the only one between the shared core and each ring. It sets how much of the common noise reaches the ring (its corner is near 11 kHz at tt, well inside the 3 MHz loop), and it keeps a step on one loop's input node from reaching the other ring quickly. Such a step couples into VN through the output device's gate-drain capacitance, for example when one loop's BYPASS falls after band search. Each DCO keeps its filter and bypass switches inside it, as the DCO is drawn now. The size of that coupling has not been simulated.

**The load on IB1.** IB1 must end in a DCO input as IB0 does, the diode described above on the same VDD, so that both outputs run at the same drain voltage and give the same current. The routes were simulated with 1 fF each (the wire load of a net between blocks). A longer route to a second loop elsewhere on the chip has not been simulated.

## Second DCO on IB1

The dco bench runs a second DCO on IB1 at band 16 and FINE 128, without phase buffers, and steps its BYPASS up and back while the first ring runs near 4.8 GHz with its lanes. The first ring moved by 5.7, −4.4 and −16.2 ppm at tt, ss and ff (signoff sim of the dco bench on the merged 20 nm design, schematic), at the run's resolution of about 5 to 25 ppm and well under one FINE code. The noise run does not yet report the core's share of the bias source at VR on its own.
