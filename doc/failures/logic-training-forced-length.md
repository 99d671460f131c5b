# DTC training too short once forced errors were kept out

With the LMS held while the coarse phase or the acquisition gear forces the error, and with training moved to N + 33/64, the cold start at 18.03125 on the ss parameter set reached tracking with the gain still far off. Its channel switch timed out and band search restarted, and at 19.2 the phase error in lock was 7.5 ps.

Training now loses up to 500 cycles to the settling window, in which every error counts as forced, because an untrained gain never lets the window close. At 33/64 the regressor (r_mean − r) averages 1/4 against 1/2 at N + 1/2, so a 1-code step learns half as fast. From the reset gain of 700 codes the ss gain of about 290 codes was out of reach in the 1036 cycles that were left.

Training now lasts 2048 cycles. Every cold start of the logic bench locks, and the slowest (ss, 18.03125) takes 27.1 µs against the 30 µs budget. A lower reset gain (460 codes) was tried as well and made the short-DTC case fail, because its gain of about 1066 codes was then out of reach.
