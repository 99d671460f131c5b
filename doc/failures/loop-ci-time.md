# The loop bench ran far over its CI time

At the first landing the loop bench took 78 minutes of wall time at tt, where the CI budget allows 40 a corner. The settling run alone was 200 reference cycles at about 23 s of CPU each, and it only began after the characterisation, the transistor ring alignment and an open-loop ngspice pre-run of seven cycles had finished one after the other.

Most of the time went into cycles that the lock judgement does not need. With an integer FINE preset the integrator started up to half a code off and settling took over 100 cycles, and the pre-run and the alignment kept the settling run waiting.

The bench now starts the settling run as soon as the block figures are in, beside the transistor branch. The divider timing comes from the mmd bench's deck instead of the open-loop transistor run, FINE is preset with 16 fractional bits from the bench's own tuning fit, and the open-loop placement runs in Icarus alone with the DTC transfer standing in for START, which takes seconds. The run is 80 cycles after the six enable cycles, long enough for about 30 cycles of settling and the 40-cycle hold. In standalone copies of the tt settling deck cut to ten cycles, on a machine shared with other runs, ngspice took 207 s of CPU keeping every vector and 237 s keeping only the five that are written. Saving fewer vectors cut memory from 155 MB to 28 MB but not time, and the phase errors of the two copies matched exactly.
