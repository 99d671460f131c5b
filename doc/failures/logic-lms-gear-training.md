# A cold start never locked with the LMS held through the gear

With the DTC calibration's enable also held low while lock_detect's acquisition gear was on, the model bench's cold start at ss (RTL in Verilator around the ss parameters) trained at 18.5, switched to the channel and lost lock 500 cycles later, back in band search, so ``startup_us`` had no value.

The sequencer of that commit switches to the training FCW with the gear on and keeps it on until the error has held within two codes for 16 cycles. With the reset gain of 700 codes against about 300 at ss, the fractional sawtooth never lets the error settle, so the gear stayed on through training and the held LMS never learned the gain.

On this branch the top holds the LMS only through the sequencer's own gating and not through the gear, and the same cold start locks in 23.9 µs. Holding the LMS while the error is forced needs a sequencer whose gear ends in training without waiting for the DTC's error.
