# Logic bench: a DTC 30% short could never lock

## What failed

`dtc_short` first shortened the model's DTC to 70% of a DCO period at 18.5. cal_fail was raised, but the loop never declared lock, so the case failed on any design.

## Cause

With the gain held at the end of the code range, the cycles with residue 0 start 30% of a period (65 ps) late. After the loop centres the error the sawtooth is still about ±11 TDC steps, far outside the lock window of ±2 steps. No loop can be locked with such a DTC on a fractional channel.

## Fix

The DTC is now 4% short of a period (about 9 ps at 18.5). No gain covers the period, so the LMS still runs into the end of the range and raises cal_fail, while the sawtooth left is about ±1.5 TDC steps and the loop can lock.
