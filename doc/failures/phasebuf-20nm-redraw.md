# Phase buffer: duty cycle above 53 % after the redraw at 20 nm

## What failed

The phase buffer's input pair was drawn at 40 nm (8 PMOS and 12 SLVT NMOS fins), which ASAP7 cannot draw. Redrawn at 20 nm with the same gate area (16 and 24 fins), the phases bench at tt gave a duty cycle of 50.95 to 53.74 % over the 16 seeds, so duty_high missed at the typical corner. The spacing error improved to 2.54 ps. The ring also needed BAND 19 for 4.8 GHz, where it had needed BAND 17, since 16 fins at 20 nm load the ring more than 8 fins at 40 nm.

## Cause

The PMOS share of the input pair sets how high the input threshold sits in the ring's swing. Between 12 and 16 fins every PMOS fin moved the duty cycle up by about 0.2 % at every corner, and below 12 fins by more at ss. A wider NMOS helps less, and a stronger latch barely at all. We did not compare the two lengths device by device, but the likely reason for the shift is that the same gate area gives the PMOS more drive at 20 nm than at 40 nm.

## Trials

Every trial is one phases bench at one corner (signoff sim, schematic, on copies of the working tree that differ only in the phase buffer's sizes). A range of 47 to 53 % is required.

| Input PMOS | Input NMOS | Latch | Corner | Duty over the seeds | Spacing error |
|---|---|---|---|---|---|
| 16 | 24 | 6 | tt | 50.95 to 53.74 % | 2.54 ps |
| 12 | 24 | 6 | tt | 50.12 to 52.78 % | 2.53 ps |
| 16 | 32 | 6 | tt | 50.56 to 53.12 % | 2.37 ps |
| 8 | 24 | 6 | tt | no figure (OUT7 of seed 11 started late) | |
| 12 | 24 | 8 | tt | 49.78 to 52.41 % | 2.44 ps |
| 12 | 24 | 8 | ff | 50.29 to 53.13 % | 2.64 ps |
| 12 | 32 | 8 | ff | 50.06 to 52.81 % | 2.38 ps |
| 12 | 40 | 8 | ff | 50.02 to 52.49 % | 2.21 ps |
| 12 | 40 | 8 | ss | 47.57 to 50.25 % | 2.38 ps |
| 12 | 40 | 12 | ss | 47.53 to 50.22 % | 2.30 ps |
| 16 | 40 | 8 | ss | 48.41 to 51.09 % | 2.37 ps |
| 16 | 40 | 8 | ff | 50.77 to 53.31 % | 2.27 ps |
| 6 | 40 | 8 | ss | 45.48 to 48.31 % | 2.65 ps |
| 6 | 40 | 8 | ff | no figure (a tuning deck lost its operating point) | |

The spread from the lowest duty at ss to the highest at ff stayed near 4.9 % whatever the PMOS, so the PMOS only moves the window. Mismatch takes about 2.5 % of it and the corners the rest.

## Fix

On the ring drawn at 40 nm the input pair became 12 PMOS and 40 SLVT NMOS fins at 20 nm, with 8 fins a side in the latch. This centred the window between ss and ff with about 0.5 % to spare at each end.

The ring redrawn at 20 nm (trials on copies of the tree with the dco branch up to its commit 54ede0c) moved the window. With the same buffer it gave 50.37 to 52.58 % at tt, 49.17 to 52.10 % at ss and 50.97 to 53.01 % at ff, so duty_high missed at ff, while the spread from ss to ff narrowed to 3.8 %. Nine PMOS fins gave 50.03 to 52.04 % at ff, and the input PMOS is now 9 fins. The figures of that sizing are on the phases bench's page.
