# The twin's LMS ran where the RTL's did not

At near-integer channels the model's twin of the tracking logic gave DTC codes that differed from the RTL's in most cycles, although the documents said they agreed word for word. The twin test ran at 18.25 only, where both had the LMS on.

The twin had no LMS gate, so it kept learning at fractions such as 1/1024 where the RTL holds the gain, and its step was the model's own 1/16 of a code while the RTL's reset value was one code.

The twin now takes the RTL's rule (training, or a nonzero fraction that is a multiple of 1/64, and never while the error is forced) and its step of 2^-shift codes with the shift from the LMS_STEP register. The twin test runs at 18 + 1/1024 with the LMS off and at 18.03125 with it on, and checks both.
