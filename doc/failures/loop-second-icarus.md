# A second Icarus instance crashed ngspice

The first plan for the settling run gave the oscillator model its own d_cosim instance beside the RTL. A standalone deck at tt with two `d_cosim simulation="ivlng"` instances printed "This VVP simulation has already run and can not be reused" and ngspice ended with a segmentation fault (exit code 139).

The ivlng shim loads one copy of libvvp into the process, and a second instance reuses it. Only one Icarus image can run in one ngspice run.

The oscillator and divider model (`benches/loop/dco_model.v`) is now compiled into the same image as the RTL, under the bench top `benches/loop/loop_top.v`, and it reads BAND, FINE and P inside Verilog. Only STOP and the logic's outputs cross into SPICE.
