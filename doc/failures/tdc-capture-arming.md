# TDC: START missed when it followed arming too closely at ss

## What failed

`signoff sim signoff/rxpll.toml tdc --corner ss` stopped with "X tap 0 never rose after 0.080 ns". The START capture flop did not fire, so the X chain never ran. In that run START came 40 ps after RSTB rose.

## Cause

Two things added up. The bench started from `uic` with every node at 0 V, and the chains took about 110 ps at ss to settle stage by stage, so the first conversion ran while the taps were still moving. Then the master of the capture flop had not finished setting when CK rose. Its hold branch (nfet on CK in series with nfet on mb) turns on with CK and pulls the half-set master back to 0, which is the intended behaviour for an edge that comes before arming.

## Fix

The set path of the master (`xrstp`, `xmp1`, `xmp2`) is 2 fins wide, which cuts the arming time to about 35 to 40 ps at ss. In the loop START leaves the DTC at least 150 ps after REF rises and RSTB arms within 50 ps, so there is at least 100 ps. The bench now places START 100 ps after arming, as in the loop, and starts every inverter pair from its cleared state, so the chains settle in about 30 ps.
