# Phase buffer: duty cycle collapsed on the low ring swing

## What failed

The first phase buffer had an RVT input inverter (3 PMOS and 4 NMOS fins at 40 nm), a 2-fin crossing latch and one 8-fin driver. In the tuning fixture at ff the ring swung from 0 to 0.40 V and OUT0 was high for about 35% of the period at 3.6 GHz, and never reached the rail at 7.7 GHz. A separate standalone deck that drove one buffer with trapezoids of ring swing (0.40 V at ff, 0.44 V at tt, 0.47 V at ss) gave a duty cycle of 40 to 46% at 4.8 GHz and a delay of 90 to 110 ps.

## Cause

The starved ring swings only to VR, so the input inverter's threshold of about 0.33 V sat near the top of the swing. The latch could not pull both edges back to the crossing, and the small input devices left the next node too slow for the 8-fin driver.

## Fix

The input NMOS is SLVT and wider than the PMOS (12 against 8 fins, both at 40 nm), which puts the threshold near mid-swing. OUT and AUX each come through two inverters from the latch, with the PMOS a little wider than the NMOS so the heavy OUT edge stays symmetric. On the trapezoid deck at 4.8 GHz the duty cycle is now 51.1% at ff, 50.3% at tt and 49.0% at ss, with 48 to 65 ps of delay.
