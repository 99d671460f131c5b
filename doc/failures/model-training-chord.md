# Training at N + 1/2 left near-integer channels 0.7 to 1% off

With the DTC gain trained at N + 1/2 and rescaled by FCW, the model's near-integer channels started 0.74 to 0.98% off the best-fit gain over the codes they sweep (tt parameters of ``tests/cases``, 1536 cycles from 10% high). In the noiseless model a gain 1% high at 17 + 1/1024 gives −35.4 dBc, and the LMS cannot mend it there, because it stays off where the residue sweeps once in more than 64 cycles.

At N + 1/2 the residue takes only two values, so the LMS learns the chord between two codes and not the slope over the codes that a near-integer channel sweeps. The DTC's INL makes the two differ.

Training moves to N + 33/64 (18 + 33/64 for N = 19), whose residue visits 64 evenly spaced values in 64 cycles, and the LMS's regressor is centred on that fraction's mean residue, 63/128. The model's channel set trains there. The sequencer of commit a94bac1 still trains at N + 1/2. The same training lands 0.07 to 0.20% off at 16 + 1/65536, 17 + 1/65536, 18 − 1/65536, 19.2 and 17 + 1/1024, and ``tests/test_model_channels.py`` holds it within 0.5% and shows that N + 1/2 misses.
