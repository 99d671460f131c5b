# DTC: bit weights that drift over the corners

## What failed

The DTC was trimmed at tt and then run with `signoff sim signoff/rxpll.toml dtc --corner ss`. The first such run gave an INL of 1.55 ps, 16 reversals, and a code (480, right after 1023) that came 8.6 ps early against the sum of its bits. Three things were wrong.

## Causes and fixes

The falling edge of REF crossed the chain through 2-fin pull-ups, twice as slowly as the rising edge. After code 1023 at ss it left the chain 1.96 ns after REF fell, so the next rising edge found nodes that had not settled. The pull-up of every switched node is now 4 fins, and the check codes agree with the sum of their bits within 0.08 ps at tt and ss.

The switch gates of bits 9 and 8 were driven by one shared buffer each, and those of bits 7, 6 and 5 by 1-fin buffers. The falling node couples into the gate, and a weakly held gate lets the switch hide part of its capacitor, more so at ss. Each unit now drives its own gates with 4 fins, and each unit sits between buffer pairs (see the note on stage interaction). Bits 9 and 8 then stay within 0.1 % of four and two units at ss and ff in standalone runs with 1 ps steps.

Bits 6 and 5 (11 and 3.6 fF on a unit stage) and the fine stage still drift against the units. The switch channel and junctions add about 2 fF that does not follow c_scale, which is a larger share of a small capacitor, and the fine stage has its own 2-fin driver. In the final bench runs bit 5 is 2 % short at ss and 5 % long at ff, bit 6 1.4 % short and 3 % long, and the 31 fine codes 1.4 % long and 5 % short. At ff the 2 ps steps of the bench move bit weights by up to 1 % against 1 ps steps, and the check codes miss the sum of their bits by up to 1.0 ps. At tt bit 5 is trimmed 2 % long and the fine bits 2 % short, so that the carry into bit 5 stays positive at ss. It still comes out 0.05 LSB short there, and at ff the carry into bit 7 is 1.1 LSB short.

## Status

Not met at ss (16 reversals, INL 0.87 ps) or ff (5 reversals, INL 1.11 ps). The next step is to make bits 6 and 5 and the fine stage track the units by construction, for example with a matched switch that is always closed on the other side, so that only the ideal capacitor switches, and with the units' own driver on the fine stage. A first try of that with 8-fin switches on every stage drifted more (fine codes 14 % long at ss), because the smaller switches hid more of each capacitor.
