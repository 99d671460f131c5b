# Edge times moved with the maximum time step

Two effects showed up while choosing the settling deck's maximum step, both at tt.

With a 25 ps maximum step the settling deck (refbuf and dtc on transistors) aborted at 1.4 ns, the first STOP edge, with "XSPICE time is behind vtime" and "time reversal in Icarus Shim VPI", then "Timestep too small". d_cosim cuts the step back to an output of the Verilog side, and when SPICE then rejects that shorter step the Verilog side is already ahead of it. With 5 ps and 10 ps steps the deck ran.

The delay from REF to START also depended on the step. In a static DTC deck (refbuf driving dtc, code 0, `method=trap`) the 50 % crossing moved from 381.6 ps at a 1 ps maximum step to 382.2 ps at 2 ps, 386.1 ps at 5 ps and 397.3 ps at 10 ps. The default `chgtol` of 1e-14 C is larger than the charge on any femtofarad node of this kit, so the truncation error check never limits the step, and the step is set by the maximum alone. With `chgtol=1e-16` and a 50 ps maximum the delay difference between codes 302 and 0 matched the 1 ps run within 0.2 ps, but the clear of the TDC then takes 1 ps steps and SPICE rejects many of them, so the whole deck ran no faster.

The settling deck keeps a 5 ps maximum step. The code-to-code error of the DTC delay at that step is about 1 ps in 166 ps, and a constant offset of START does not matter, since the phase error is taken against the same run's edges and the starting phase is set from an open-loop pre-run.
