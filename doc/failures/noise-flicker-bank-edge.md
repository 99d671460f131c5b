# Noise: the 1/f generator ran 2 dB high near 125 MHz

## What failed

The first flicker FM generator, fifteen first-order filters from 100 Hz to 1 GHz whose levels were set to one over their pole frequency, gave a spectrum within 0.15 dB of 1/f up to 30 MHz but 0.9 dB high at 100 MHz and 2.1 dB high at 125 MHz.

## Cause

Poles near and above the reference rate's Nyquist frequency alias in a sampled filter, so their spectra no longer fall as first-order low-passes where the band ends.

## Fix

The drive of each filter is fitted by non-negative least squares to 1/f over 10 kHz to 125 MHz, using each filter's exact sampled spectrum. The bank is now within 0.7 dB of 1/f over that band, which a test checks with a 1 dB tolerance.
