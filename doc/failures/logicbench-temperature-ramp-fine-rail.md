# Logic bench: FINE rails in the temperature ramp after lock

## What failed

The three ramp cases lock at 18.5 at the corner's own temperature and then ramp the ring's temperature up to 125 °C, down to −40 °C and back. On the parameter sets of the present DCO all three fail (`signoff sim signoff/rxpll.toml logic` on commit 219b2b4). FINE reaches a rail 22 to 51 °C away from the temperature it locked at, loss of lock follows 16 cycles later, and band search then moves BAND. Heating takes FINE to 0 and cooling to 255. The figures are in the results of the Logic bench document.

## Cause

The ring's frequency at a fixed code moves by 18 to 22% over the range, because its starving current follows the constant-gm bias reference, which rises with absolute temperature (see the note "Oscillator: the range moves up at fast, hot and low supply"). The model bench on commit 36849ec measured it at the lock code with the dco bench's tuning deck (schematic):

| Corner | Lock code | −40 °C | 25 °C | 125 °C |
|---|---|---|---|---|
| tt | BAND 15, FINE 131 | −10.45% | 0 | +7.99% |
| ss | BAND 20, FINE 152 | −13.14% | −4.61% | 0 |
| ff | BAND 13, FINE 127 | 0 | +12.01% | +22.43% |

At the lock code's FINE gain that drift needs about 570 to 720 FINE codes, against 256 in the whole DAC. Tracking never moves BAND, so no loop setting can cover it.

## Fix

The bias was redrawn (commit 54ede0c) to mix the constant-gm current with a threshold-referenced one that falls with temperature. The model bench then measured −1.21% to +0.11% at tt, 0 to +1.06% at ss and 0 to +2.72% at ff, about 42 FINE codes at tt and ss. On those sets the ramp cases pass at tt and ss (`signoff sim signoff/rxpll.toml logic` on commit eeb9271). At ff the loop does not lock at 18.5 on the redrawn DCO, so the ramp there has not run. Band search still does not centre the lock point in FINE, and at ss the loop locked at FINE 214.
