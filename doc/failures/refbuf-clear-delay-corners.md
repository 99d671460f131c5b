# refbuf: an RC clear delay cannot hold 0.3 to 0.4 ns over the corners

## What failed

The first clear delay was a 5 fF capacitor discharged through a 100 kOhm resistor. In a standalone deck with the TDC's capture flops on RSTB it cleared 0.64, 0.78 and 0.50 ns after REF fell at tt, ss and ff. A discharge through a subthreshold nfet alone (8 fins, gate at 0.43 VDD) gave 0.55, 0.48 and 0.47 ns, so it was slowest at tt. An early variant of the final circuit also failed its operating point at ff ("Timestep too small" in the transient's first point).

## Cause

r_scale times c_scale moves the RC product from 0.77 to 1.27, and the devices are slow at ss as well, so any delay made of resistors, capacitors and strong inverters spreads by about 25% either way, against a window of 14%. Subthreshold current rises with temperature, and ss is hot while ff is cold, so the subthreshold delay moves the other way at ss, but it also falls at ff, where fast devices outweigh the cold.

## Fix

The delay is two halves in series. The first is the RC discharge (6 kOhm, 5 fF), slow at ss. The second discharges 1.5 fF through a 14-fin nfet with its gate at 0.38 VDD, from a resistor divider, which is fast at hot ss and slow at cold ff. A 500 kOhm resistor in parallel with that nfet bounds the delay when slow devices run cold. The `tdc` bench gives 0.363, 0.356 and 0.334 ns at tt, ss and ff on the schematic.

## Still open

The compensation rests on the temperature of each corner, so it does not hold at the crossings. Standalone runs of the bench's refbuf deck gave:

| Case | Clear after REF falls |
|---|---|
| ss, 0.665 V, -40 C | 1.116 ns |
| ff, 0.665 V, 125 C | 0.184 ns |
| ss, 125 C, r_scale 0.85, c_scale 0.90 | 0.291 ns |
| ff, -40 C, r_scale 1.15, c_scale 1.10 | 0.432 ns |

Each still clears once per cycle and well before the next arming, so the TDC works (it was also run at the first two cases, with monotonic thresholds and steps of 3.28 and 2.96 ps). At ff and 125 C the clear comes 0.16 ns after CKL rises, which leaves less hold time for the logic than the 0.3 ns the timing plan assumes. The gate of the starved device is near threshold, so mismatch moves this half of the delay more than it moves an RC, and no mismatch run has been made.
