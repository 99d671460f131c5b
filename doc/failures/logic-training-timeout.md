# DTC training was cut short by the settling timeout

A cold start at 18.03125 in `rxpll_logic_tb` (Icarus, reset DTC gain 700 codes against 443.7 in the model) switched to 18.5 for training, raised loss of lock 500 cycles later and restarted band search. Start-up took more than 10,000 cycles instead of about 5,000.

With the gain 58% off, the fractional sawtooth keeps the error far beyond ±2 codes until the LMS has learned, so the settling window that follows every switch could only time out. The sequencer treated that timeout as a failed switch.

Training now runs its full 1536 cycles whatever the detector says, and a settling timeout during training or while learning a neighbouring band is not reported as loss of lock. The same cold start reaches tracking after 4865 cycles.
