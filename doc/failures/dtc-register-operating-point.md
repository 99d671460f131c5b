# DTC: no operating point once the code register was in

## What failed

With the ten static master-slave flops of the code register added, the dtc bench (`signoff sim signoff/rxpll.toml dtc --corner tt`) stopped at once: "Transient op failed, timestep too small" after dynamic gmin stepping, true gmin stepping and source stepping had all failed. Every node voltage in the last Newton iteration was NaN.

## Cause

We did not pin it down. The chain alone needs dynamic gmin stepping to reach its operating point even without the register. One flop with its clock buffers converged in a deck of its own, and one flop inside the DTC converged once its clock nodes had a .nodeset. Ten flops did not converge with .nodeset on every register node, with rshunt from 1 GOhm to 1 TOhm, or with more gmin and source steps.

## Fix

The dtc bench skips the operating point and starts from zero volts (`uic`), as the tdc bench already does. REF now first rises at 2.5 ns, when the chain has long settled, and one lead cycle ahead of the measured ones loads the first code into the register. Any deck that holds the DTC and computes an operating point, such as the loop bench, will meet the same failure and needs the same start.
