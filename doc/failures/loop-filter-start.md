# The ring ran 5 % slow from a uic start

The transistor run started from initial conditions ran its ring at 4.54 GHz where the tuning points gave 4.80 GHz at the same codes (band 17, FINE 114, standalone run at tt). The starving gate of the DCO sat 4.9 mV above its operating point from the first femtoseconds on, and the DAC gate 0.8 mV above.

With `uic` the internal nodes of the devices start at zero, and when they settle in the first step their charge is shared with the starving gate and its 1.5 pF filter capacitor. The filter's time constant is about 3 us, so the run keeps that error to its end, and 5 mV on the starving gate is 5 % of the ring current.

The bench now runs the transistor deck for 30 ps, measures where the two filter nodes land, moves their starting values against the error and repeats until both are within 0.2 mV. That costs about 3 s of CPU for each pass.
