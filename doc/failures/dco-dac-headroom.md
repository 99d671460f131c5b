# DCO: the fine DAC lost its current at the slow corner

## What failed

In standalone runs of the tuning fixture at ss (LVT ring, DAC switches between each cell's drain and VR), the top two bands did not overlap enough. Band 30 reached 5.431 GHz at FINE 255 and band 31 started at 5.413 GHz, an overlap of 9.6% of the band width, and the top band spanned only 3.4% of its centre. The DAC added 55 uA to the ring at ss against about 130 uA at ff.

## Cause

VR sat at 0.52 to 0.53 V on a 0.665 V supply. Each DAC switch had its source near VR and its gate at 0, so it had only about 0.5 V of overdrive and dropped tens of millivolts at the MSB cell current. That pushed the subthreshold DAC cells out of saturation. The starving device, with 0.14 V across it, was also close to the edge.

## Fix

The switches moved to the source side of each cell, where they see the full supply as overdrive, and were sized at a quarter of their cell. The ring devices moved from LVT to SLVT, which brought VR down to about 0.46 V at ss and left 0.19 V or more across the starving device and the DAC. The top-band overlap at ss then rose to 17% in the same standalone runs. After the later retune, `signoff sim signoff/rxpll.toml dco --corner ss` gives a least overlap of 31.7% and a top band spanning 4.4% of its centre.
