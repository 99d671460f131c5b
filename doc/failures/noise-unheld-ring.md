# Noise: .noise of the oscillator fixture crashed or read zero

## What failed

The first .noise deck of the ring at tt (band 16, FINE 128) ended in a segmentation fault (exit code 139) with the `.nodeset` of the bias gates in it, and without that line it ran but gave exactly zero output noise at every frequency.

## Cause

The text of the holding sources was built but never joined into the deck. The ring sat at its balanced operating point, and the sense sources copied the current of voltage sources that did not exist, which ngspice accepted without a message. The zero spectrum would have passed as a very quiet ring.

## Fix

The deck now holds R0 to R7 and VR at each instant. The reader of the noise results raises when no ring transistor appears among the contributions or when every ring contribution is zero, and the runner already fails on a non-zero exit code.
