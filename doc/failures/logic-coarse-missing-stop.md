# A missing STOP that repaid an extra one read as late

In `tdc_decode_tb` (Icarus) the coarse-phase case with an extra STOP in one cycle and a missing STOP five cycles later read +16 in the cycle without a STOP, where early was expected.

The first rule read any cycle without a STOP as late. But when the cycle difference returns to zero in a cycle without a STOP, that cycle pays back an earlier extra STOP, so STOP is early. A missing STOP that leaves the loop behind already reads late through the difference.

A cycle without a STOP and with the difference at zero now reads early, like a STOP that was counted but not captured.
