# First correction read one CKL edge early

## What failed

The tt loop run with 110 settling cycles (`signoff sim signoff/rxpll.toml loop --corner tt`; the bench now has 80, see below) printed `first_fine_step = -0.002` for a −30.18 ps step, a change at the level of the integrator's own drift. The logic's log showed the −12 code error at CKL edge 9 and the filter output falling by 1.81 codes at edge 10, while the bench took the difference of edges 9 and 8. The sign matched by chance, so `locked` still read 1, and the agreement step then stopped on a misnamed model function.

## Cause

The decoder now holds each TDC sample one more CKL edge, so that it pairs with the synchronised STOP count, and the filter moves one edge later than the bench assumed.

## Fix

The first correction is read between the second and third CKL edges after the stepped REF edge. The model step takes the filter's time constants from `rxpll.model.fit`, a failed model step leaves only `agree_err_pct` unprinted, and the transistor run has 15 cycles after its lead, so the tenth edge after the step is inside it.

The same run held the settling run's phase error within 5 ps from cycle 21 after the enable to its last cycle, 110, so the settling run is 80 cycles again. The TDC codes of that run sat at −1 and −2 for many cycles, which looked like a miss, but those codes span −1.5 to −7.4 ps and the measured phase error stayed inside 5 ps.
