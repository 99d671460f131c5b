# Oscillator: the period crept after the ring started

## What failed

With the ring scaled for about 4 mA the dco bench at tt stopped at BAND 15 FINE 255 with "period drifts from 2.168e-10 to 2.173e-10 s". The bench holds a point's mean period in the second half of its window to within 0.2 % of the first half, and this one moved by 0.23 %.

## Cause

A 2.5 ns run of the same deck showed the period rising from 215.5 to 218.3 ps with a time constant of about 1.5 periods, and a 5 fC kick in place of 1 fC started it no closer to its end. VR, the starving gates and the supply current had settled within the first 0.2 ns. The node of a connected band capacitor had not. Its mean level fell from 0.207 V at the operating point to 0.151 V as the ring started, then crept back to 0.182 V over 1.5 ns. Its RVT switch, with the gate at the supply, conducts far less near the top of the ring's swing than near the bottom, so it charges its capacitor like a rectifier with a slow mean.

## Fix

The band switches are SLVT devices of the same fins. The same point then settled within 0.05 % from its first whole period (223.95, 223.47, 223.56 ps), and the band ran 2.5 % slower, since the switches now connect more of their capacitors.

## Status

Mended.
