# DTC: switched capacitors that the switch hid

## What failed

The first unit stage, a 6-fin inverter whose falling node carried a capacitor behind a 4-fin transmission gate, was run alone in ngspice at tt with 0 to 60 fF. The first 10 fF added 8.4 ps, and each further 10 fF less, down to 0.4 ps for the last. In the first whole DTC (also a standalone deck at tt) the fine stage had 1- and 2-fin gates, and its bits gave about half the delay per fF of a unit. With a weaker driver and the same gates, its steps grew from 0.50 to 0.65 ps across the fine codes, and the carry into bit 4 was only 0.27 ps.

## Cause

The switch resistance and the capacitor form an RC that must be short against the edge at the node. With 4 fins and 30 fF that RC was close to the fall time, so once the inverter had pulled the node down the capacitor was still high and no longer slowed it. The fine node has a light load and a fast edge, so even a small switch RC hid part of each capacitor, and less of it as more bits were on.

## Fix

Every unit has a 16-fin transmission gate for about 28 fF (RC near 6 ps against an edge near 100 ps). The fine stage is driven by a 2-fin inverter, which slows its edge, and its gates are 8, 4, 2, 2 and 2 fins. Each fine bit also has a matched empty branch driven in antiphase, so the wire load and the switch junctions behind the gate cancel in the step and the smallest capacitor (0.094 fF) can be smaller than the wire load. With that the fine curve is straight within about 0.1 ps.
