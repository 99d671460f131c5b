# FINE left the rail under dither

The clamp case of `loop_filter_tb` (Icarus) read FINE 254 with the output clamped at 255.0, and FINE 1 with it clamped at 0.

Once the dither state was kept running while the loop is held (so a held fractional preset dithers to its mean), the MASH residues carried over into the clamped cycles. With a zero fraction the second stage still adds the first stage's leftover residue, so the dither kept stepping FINE off the rail.

The dither state is cleared whenever the output is clamped to either rail. Both clamp cases and the dither means pass in Icarus and Verilator.
