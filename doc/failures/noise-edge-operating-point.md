# Noise: an edge noise deck lost its operating point at ff

## What failed

The noise run at ff (band 12, FINE 165) stopped at the deck for the capacitor node of the DTC's bit 7 unit (``xdtc.xu7.x``) with "Transient op failed, timestep too small; trouble with node xdriver.mid". Every other node at ff, and every node at tt and ss, had passed.

## Cause

Each edge deck holds REF at its voltage at the node's instant, while the bench's REF driver still takes its input from a pulse source that is low at time zero. The driver and the holding source fight, and at ff and −40 °C Newton did not find the operating point. The same deck with REF left to the driver, and the driver's source at VDD, converged at once.

## Fix

When a deck past the refbuf fails, it is run again with REF driven instead of held. Past the refbuf REF is at the rail in the transient too, and every path node is still held. The refbuf's own first node keeps the held REF, because REF is still rising at its instant. The tt and ss decks passed at the first try and are unchanged.
