# Oscillator: the bias path still misses its jitter share

## What failed

The bias path's share of the jitter is 0.7 ps. On the 20 nm DCO the model bench at tt (`RXPLL_MODEL_WORKERS=2 signoff sim signoff/rxpll.toml model --corner tt` on commit c96020f, model fed by the schematic blocks) gave 0.972 ps for the model run with the bias path alone, which carries 0.386 ps of quantization, and 0.485 ps through the linear loop. The previous design gave 1.96 ps in the same kind of run.

## Cause

The ring now runs at about 4 mA from a starving stack on 43 Ω, so the bias path's current noise relative to the ring current fell by about 10 dB (held-VR .noise, doc/dco.rst), and the noise measurement's bias line at 1 MHz fell from −85.8 to −98.5 dBc/Hz. The largest part left is the thermal noise of the degeneration resistor, which is white and goes as 4kT over the resistor's drop times the ring current. An estimate weighted by a simple closed-loop shape promised about 0.6 ps at every corner, but the model run keeps more of the slower noise than that shape or the linear loop do, and we have not found why.

## Fix

None yet. More ring current, or more drop across the resistors where the supply allows, lowers the white part. The model run's excess over the linear loop for the slower sources should be understood first.

## Status

Open.
