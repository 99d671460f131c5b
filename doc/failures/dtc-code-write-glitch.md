# DTC: a second START pulse after every falling edge

## What failed

The dtc bench at tt (`signoff sim signoff/rxpll.toml dtc --corner tt`, before the register) counted one extra START rise in its 45 cycles, and the loop's transistor run at tt showed START pulsing for about 300 ps after falling edges of REF.

## Cause

The logic writes the code 2.0 to 3.0 ns after a REF edge, just as REF's falling edge enters the chain. A switch gate that moves while an edge is inside the chain changes the load of a node in mid-swing, and the edge splits into a pulse.

## Fix

A 10-bit register inside the DTC now holds the code. It loads on START's rising edge, once the timed edge has left the chain, so the whole falling edge and the next rising one run on a settled code. The logic presents the code one cycle earlier to match. At that moment every switched node X is low, and an open capacitor parked at VDD (as it was) would pull X up when it reconnects and start a new pulse. The open capacitors are now parked at VSS by an NMOS keeper instead.
