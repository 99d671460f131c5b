# Relock sweep: the band walk past the learned table

## What failed

After the neighbour fix the relock sweep on the model still gave 2.356 µs (589 cycles) at ss, on the switch from 17 to 17.96875, and 535 cycles on the way back.

## Cause

A switch from N to N + 31/32 needs FINE about 250 codes above its value at N, two or three bands above the start-up band. Only the start-up band and its two neighbours are learned at N, and bands further up cannot be measured there because N is below their range. The walk past the table uses the mean of the measured steps, while the model's band steps differ by up to a factor of four between adjacent bands (33 to 150 codes at tt). At ss the walk went from band 18 in three steps of 64 codes to band 21 with FINE 176, where 17.96875 sits at 55 (band 20 would have needed 183). The gear slewed about 120 codes with the TDC at full scale, and the phase took a further 200 cycles to come inside 5 ps.

## Fix

After training at N + 1/2, where the bands above the start-up band are in range, the loop now locks in the two bands above the training band and records each integrator. The walk uses the measured FINE difference wherever one of the two bands was learned and the mean step only beyond the table. The ss switch from 17 to 17.96875 now presets 186 codes in band 20 against 183. The sweep gives 0.508 µs at tt, 1.336 µs at ss and 0.640 µs at ff, and the cold start at 18.03125 takes 21.96, 23.94 and 23.46 µs. The two extra locks add 1.5 to 2.7 µs to start-up.
