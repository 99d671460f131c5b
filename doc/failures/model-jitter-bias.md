# Jitter over its limit, nearly all from the bias path

The model bench's first run with noise gave 6.42 ps rms at tt (10 kHz to 100 MHz, 4.625 GHz, standalone `signoff sim signoff/rxpll.toml model --corner tt`), and the same parameters through the present logic twin give 6.79 ps, against the specification's 5 ps. Of that, 6.57 ps comes from the bias path alone. The ring's white and flicker FM give 1.63 and 0.84 ps, the reference and DTC edges 0.34 and 0.36 ps, and quantization 0.35 ps. The linear loop gives the same split (6.67 ps for the bias path, 6.89 ps in all).

The noise model's bias spectrum at the channel is a fractional frequency noise of 2.1e-12 /Hz at 10 kHz and 3.0e-13 /Hz at 100 kHz, falling as 1/f² above the filter's corner. That is roughly 100 to 500 times the design review's estimate of the bias cell's current noise, which was made without the filter. Inside the loop's band the loop's high-pass is not steep enough to remove it, so the phase noise by source shows the bias line near −78 dBc/Hz from 10 kHz to 1 MHz.

The fast corner is worse. Its bench run gave 12.91 ps, of which the bias path alone gives 12.74 ps, and the slow corner met the limit at 3.81 ps.

No fix is made in the model, which takes the measured spectrum as it is. The bias spectrum and its flicker level (which rests on BSIM-CMG's default flicker parameters) need checking, and a lower filter corner or a quieter bias cell would be a circuit change. The jitter row stays pending, at 6.79 ps (tt), 3.81 ps (ss) and 12.91 ps (ff).
