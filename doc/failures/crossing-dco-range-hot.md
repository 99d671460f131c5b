# Oscillator: the range moves up at fast, hot and low supply

## What failed

The dco bench at ff, 125 C and 0.665 V misses range_low (at most 4.0 GHz). With the first bias cell it gave 4.2655 GHz (`signoff sim signoff/rxpll.toml dco --corner ff --at temp=125 --at vdd=0.665` at commit 307c807, schematic). With the present bias cell and fine DAC the same command in `make crossings` on commit 9b0fa51 gave 4.325 GHz, so band 0 at FINE 0 now runs 8.1 % above the limit. The highest frequency is 7.830 GHz and the least band overlap 47.1 %, both met.

## Cause

The ring's starving current is a copy of the constant-gm bias reference, whose core runs near weak inversion. There the reference current goes as n·kT/q·ln 8 over rset, so it falls with r_scale and rises with absolute temperature. The sign-off corners pair ff with -40 C, which hides the second part.

We ran the bias deck of the dco bench (`seed_low_bias.sp` of this crossing's run, the bias cell with two copies of the DCO's input diode) at ff with r_scale 0.85 and changed only the temperature and the supply. It drew 87.3 µA at -40 C and 0.665 V, 92.5 µA at -40 C and 0.735 V (the ff corner), and 148.2 µA at 125 C and 0.665 V. The drop over rset went from 59.3 to 99.5 mV. The current thus rises by a factor of 1.70 from -40 to 125 C, which is the ratio of the absolute temperatures (1.71), and the lower supply takes only 6 % off it. The larger devices of the present cell do not change this, since its core still runs near weak inversion. The present cell and fine DAC put the bottom 1.4 % higher than the first ones did, and the two changes were not run apart.

## Status

Mended by the 20 nm redraw. Each bias output now adds a threshold-referenced current, which falls with temperature, to the constant-gm one (`doc/dco.rst`), and the ring's band 0 sits lower. At ff, 125 C and 0.665 V the lowest frequency is 3.609 GHz (dco bench, signoff sim on the merged design, schematic), held by the row range_low_crossing.
