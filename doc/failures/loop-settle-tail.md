# Settling run too short for the integral tail

## What failed

With the settling run cut to 80 cycles after the enable, the tt run on the merged logic and the DTC with its code register (`signoff sim signoff/rxpll.toml loop --corner tt`, behavioural oscillator, stopped before its figures) read −1 to −2 TDC codes from cycle 55 to the end, where the ±5 ps window is about ±1.7 codes, so the last 40 cycles could not hold lock.

## Cause

A 30 ps phase step leaves the integrator a frequency offset that the proportional path then holds against, so the error overshoots and comes back with the integral zero's time constant, about α/β ≈ 67 cycles. The model (`rxpll.model.runs.step_response` on the tt parameter set, start errors of ±30 ps) showed the same tail, 4.5 to 5 ps deep, with its last cycle outside 5 ps at 53 and 66 cycles after the enable. A 15 ps start left only 2 ps of tail, but the start stays at the plan's 30 ps.

## Fix

The settling run has 110 cycles after the enable. The same tt run then gave `locked = 1`, settling after 84 ns and a residual of 3.22 ps over the last 40 cycles, at about 23 s of CPU a cycle.
