# Relock sweep: the band walk past the learned table

## What failed

After the neighbour fix the relock sweep on the model still gave 2.356 µs (589 cycles) at ss, on the switch from 17 to 17.96875, and 535 cycles on the way back.

## Cause

A switch from N to N + 31/32 needs FINE about 250 codes above its value at N, two or three bands above the start-up band. Only the start-up band and its two neighbours are learned at N, and bands further up cannot be measured there because N is below their range. The walk past the table uses the mean of the measured steps, while the model's band steps differ by up to a factor of four between adjacent bands (33 to 150 codes at tt). At ss the walk went from band 18 in three steps of 64 codes to band 21 with FINE 176, where 17.96875 sits at 55 (band 20 would have needed 183). The gear slewed about 120 codes with the TDC at full scale, and the phase took a further 200 cycles to come inside 5 ps.

## Fix

Not fixed. The same switch at tt presets 217 codes in band 13 against 193 and relocks in 245 cycles, which passes. A fix needs the table to reach the bands above the start-up band, for example by learning them at N + 1/2 during training, where they are in range, and predicting each band from its own learned point.
