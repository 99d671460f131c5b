# Jitter led by the starving filter's resistor

## What failed

The model bench's first jitter figures were 6.79 ps at tt and 12.9 ps at ff against the specification's 5 ps (`signoff sim signoff/rxpll.toml model --corner tt` and `--corner ff`, model fed by the schematic blocks). Of the 6.79 ps at tt, 6.57 ps came from the bias path. The noise runs (`python3 -m rxpll.noise` through signoff at tt) put the open-loop bias line at −71.8 dBc/Hz at 1 MHz, 14 dB above the ring's own −85.8 dBc/Hz.

## Cause

The filter on the starving gate was 2 MOhm and 1.5 pF. Below its 53 kHz corner the gate carries the resistor's full 4kTR, and above it the noise falls only as 1/(R·C²·f²), so at 1 MHz the resistor gave 94% of VR's noise current. The starving device's transconductance turns that voltage straight into ring current.

## Fix

The resistor is now 1 MOhm and the capacitor 15 pF, which puts the corner near 11 kHz and cuts the resistor's noise above the corner by 17 dB. The bypass switches grew from 4 to 16 fins so that the larger capacitor still settles within the 256-cycle bias wait. The DAC branch keeps its 2 MOhm and 1.5 pF, because its few microamps could not slew 15 pF within the wait, and its resistor reaches the ring only through the small DAC devices. A first step to 200 kOhm and 15 pF gave −80.1 dBc/Hz for the bias line at tt, and 1 MOhm gave −85.8 dBc/Hz (same noise runs). The dco bench's start-up transient at tt with 15 pF and 16-fin switches left the gates 0.016% from their final drive at the end of the bias wait.

The start-up deck's 20 ps ENB edge then stopped gear with a zero time step at the edge, so ENB now falls over 100 ps in that deck.
