# Relock slowed by walking every switch to mid-FINE

A first cut walked BAND toward mid-FINE on every channel switch, not only at the end of start-up. In the model's relock sweep at ff (``relock_us`` on ``tests/cases/model_ff.json``, Verilator, commit f88c568) the switch from 16 to 16.96875 then took 420 cycles to reach 5 ps, 1.68 µs against the 2 µs limit, where the worst switch had taken 159 cycles (0.636 µs) before.

A switch from 16 needs FINE about 190 codes higher. Walked to mid-FINE it crosses two bands, and a step past the bands that start-up learned is the mean learned step, while the model's band steps differ by up to a factor of four. The preset FINE then starts tens of codes off, and the loop takes hundreds of cycles to pull it in.

Only the last switch of start-up walks to mid-FINE now, where the channel lies within one unit of FCW of the learned bands. Switches in tracking walk only until FINE is inside 32 to 224 codes, as before.
