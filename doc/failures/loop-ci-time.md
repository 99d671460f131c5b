# The loop bench ran far over its CI time

At the first landing the loop bench took 78 minutes of wall time at tt, where the CI budget allows 40 a corner. The settling run alone was 200 reference cycles at about 23 s of CPU each, and it only began after the characterisation, the transistor ring alignment and an open-loop ngspice pre-run of seven cycles had finished one after the other.

Most of the time went into cycles that the lock judgement does not need. With an integer FINE preset the integrator started up to half a code off and settling took over 100 cycles, and the pre-run and the alignment kept the settling run waiting.

The bench now starts the settling run as soon as the block figures are in, beside the transistor branch. The divider timing comes from the mmd bench's deck instead of the open-loop transistor run, FINE is preset with 16 fractional bits from the bench's own tuning fit, and the open-loop placement runs in Icarus alone with the DTC transfer standing in for START, which takes seconds. The run is 80 cycles after the six enable cycles, long enough for about 30 cycles of settling and the 40-cycle hold. In standalone copies of the tt settling deck cut to ten cycles, on a machine shared with other runs, ngspice took 207 s of CPU keeping every vector and 237 s keeping only the five that are written. Saving fewer vectors cut memory from 155 MB to 28 MB but not time, and the phase errors of the two copies matched exactly.

This is not enough yet. A tt run of the reworked bench before the last cuts (96 settling cycles, 22 transistor cycles, load average near 10 on the 8 cores) took 55.4 minutes of wall time and 4900 s of CPU: 6.8 minutes of block measurements, then 45 minutes for the settling run at about 26 s a cycle and 48.6 minutes for the transistor branch, whose 22 cycles cost about 2 minutes each. The transistor run at 18 cycles and 4 ps steps alone is near 36 minutes at that load, so the 40-minute target needs a cheaper transistor deck or a shorter alignment, not only a shorter settling run.
