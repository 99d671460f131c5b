# DTC: neighbouring stages did not add up

## What failed

A standalone transient at tt (all 32 coarse codes and all 32 fine codes at 2 ps steps, then combined) gave a DNL of -2.8 LSB and 5 reversals, all at coarse carries such as 895 to 896. The INL was 0.73 ps.

## Cause

A loaded stage hands a slower edge to the next stage, and a slow input edge makes that stage's own capacitor cost more delay. Where two different bits sat on neighbouring stages, their steps did not add: a least-squares fit of the coarse codes left cross terms of up to 0.35 ps (bit 5 next to bit 8, bit 6 next to bits 8 and 9). At a carry several of these change sign at once.

Note that the first look at this was a run with 5 ps steps, which showed cross terms of up to 0.9 ps between stages that are not even neighbours. Those were the simulator's: the same codes at 1 ps steps add up within 0.02 ps. DTC delays need 2 ps steps or less.

## Fix

A buffer pair (a 1-fin inverter, then a 2/4-fin one) now sits between every two switched stages, and at both ends of the chain, so that every stage sees the same input edge and the same load. The cross terms fell to 0.06 ps or less, and bits 9 and 8 are now exactly four and two copies of the bit 7 unit. The cost is minimum delay, 206 ps at tt before the buffers and 338 ps in the final netlist, which also has the 4-fin pull-ups of the next note. `signoff sim signoff/rxpll.toml dtc --corner tt` then gave a DNL of 0.43 ps, an INL of 0.33 ps and no reversals.
