# The dtc bench at ff ran past its limit in CI

## What failed

In the fresh-clone CI run of commit b731638 the dtc bench at ff had not finished after its 30-minute limit, so dtc_range, dtc_inl and dtc_extra_edges had no ff value and the spec check ended in an error. The bench costs about 14 minutes of CPU in one serial ngspice run.

## Cause

That commit ran every bench except the loop bench at niceness 10, so that the loop bench's two serial transients kept their cores. The three loop benches held six cores for about 35 minutes, and the dtc bench at ff shared the other two with the three model benches' eighteen processes and the rest, so it got a small part of a core. The dco bench at ff finished only just inside the same 30 minutes.

## Fix

Only the model bench, with its pool of six workers and its 120-minute limit, runs at lower priority. The dco, tdc, mmd and dtc benches run at normal priority, and their limit is 60 minutes.
