# Settling deck without an operating point

After the DTC gained buffer pairs and its own switch-gate drivers, the loop bench at tt (`signoff sim signoff/rxpll.toml loop --corner tt`, schematic) stopped in the settling run's open-loop pre-run. Dynamic and true gmin stepping and source stepping all failed on the deck of refbuf, DTC and TDC, with singular-matrix warnings inside the DTC, and the transient never started. The same deck with the sparse solver in place of KLU, or with `rshunt`, did no better.

The settling deck now starts from `uic`, with only the supplies given initial values, as the transistor deck already did. Every node settles in the nanosecond before the first REF edge, and the loop is enabled six cycles later. A standalone run of the pre-run at tt then gave START, STOP, CKL and RSTB once a cycle from the first REF edge on.
