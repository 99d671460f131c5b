# The model's loop peaked by 10 dB at 5 MHz

The first bandwidth sweep of the model gave |H| of 3.2 at 5.4 MHz and a −3 dB point of 8.8 MHz at 4.625 GHz (synthetic tt parameters from the dco and tdc benches' first runs, standalone run). The proportional gain was right (G = 0.06), and a phase step recovered at about 6% a cycle as it should.

BETA had been set as 197/819 of ALPHA, the ratio of the RTL's preset words. ALPHA is u4.12 and BETA u0.16, so the words' ratio is 16 times the gains' ratio, and the integral path ran 16 times too strong. Its zero moved from near 0.6 MHz to about 10 MHz, above the loop's crossover.

The model now scales BETA by (197/65536)/(819/4096) = 0.015 of ALPHA, the ratio of the two presets as gains, and the same sweep gives 3.5 MHz with 1.2 dB of peaking.
