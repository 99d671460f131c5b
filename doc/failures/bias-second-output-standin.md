# Top level: IB1 ended inside the macro

## What failed

The bias cell's second output IB1 was not a pin of the rxpll macro. Inside the macro it ended in a 4-fin PMOS diode at 40 nm that stood in for a second loop's DCO input. At four times the current density of a DCO input, that diode pulled IB1 down to 0.154, 0.086 and 0.228 V at tt, ss and ff in the loop bench's transistor run, against 0.288, 0.250 and 0.325 V on IB0. A second loop could not use the output at all, and had it been wired to the internal net, it would have shared the current with the stand-in 16 fins to 4.

## Cause

The stand-in was put in the macro so that the bias cell's second output had a load in every deck that used the macro, and it was never moved out once the macro became the top level. It was also drawn at 40 nm, which the kit cannot draw.

## Fix

IB1 is a pin of the macro, placed after ENB, and the macro holds only its 1 fF route load. The loop bench ends the pin in a stand-in of a second DCO's input on VDD, in the bias point deck and in every transistor deck, so the supply power still carries the second output's current. The first stand-in was a stack of two 16-fin 20 nm PMOS devices, as the DCO's input diode was then drawn at 40 nm. In the bias point deck of `signoff sim` of the loop bench at tt on commit 8aea21a (schematic) it puts IB1 at 0.270 V against 0.288 V on IB0, and the deck's supply current rose by 1.8 µA to 1.2074 mA against commit 6afb6d6. The same deck with a single 16-fin 20 nm diode in place of the stack, run by hand, put IB1 at 0.327 V. With the new load the ring in place moved by about 1 ppm, which carried the loop bench's agreement figure at tt from 14.2 to 25.3 % (see the note "Loop bench: the agreement figure jumps with a 1 ppm change of the ring"). Once the DCO moved to 20 nm gates, the loop bench took the dco benches' own stand-in of a DCO input, and in the bias point deck of the loop bench at tt on commit 159a21d IB1 and IB0 both sit at 0.237 V.
