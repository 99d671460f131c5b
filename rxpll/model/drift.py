"""Drift of the ring with temperature at the channel's code, from the dco bench's tuning deck."""

import dataclasses
import math
import re
from pathlib import Path

from rxpll import spice, tuning
from rxpll.model import parameters

# Ends of the specification's temperature range and a point between, in degrees C
TEMPERATURES = (-40.0, 25.0, 125.0)

ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def at_temperature(setup, folder, temperature):
    """The corner's setup moved to another temperature.

    The corner's header sets the temperature with a .temp line. We include that header from a
    new one and put a .temp line after it, since ngspice takes the last .temp it reads, so the
    process, supply and passives stay the corner's own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f'* {setup.corner} at {temperature:g} C\n.include "{setup.header}"\n.temp {temperature:g}\n')
    return dataclasses.replace(setup, header=header, folder=folder, temp=float(temperature))


def analysed_temperatures(log):
    """Every temperature that an ngspice log says it ran an analysis at."""
    found = {float(value) for value in ANALYSIS_TEMPERATURE.findall(log)}
    if not found:
        raise spice.SimulationError("the log names no analysis temperature")
    return found


def ring_run(params, setup, band, fine):
    """The ring's frequency at the code and the corner, where the noise measurement of params
    ran the tuning deck there, otherwise None."""
    measured = params.noise or {}
    same = (measured.get("band"), measured.get("fine"), measured.get("vdd"), measured.get("temp"))
    if same != (band, fine, setup.vdd, setup.temp):
        return None
    value = (measured.get("ring") or {}).get("frequency_hz")
    found = float(value) if isinstance(value, (int, float)) else math.nan
    if not (math.isfinite(found) and found > 0):
        raise spice.SimulationError(f"the noise measurement gives the ring {value!r} Hz")
    return found


def measure(setup, folder, params, frequency):
    """Relative frequency of the ring over the temperature range, at the channel's code.

    The code is the one the model bench locks on at the corner (mid-FINE band nearest the
    frequency). Each run goes through a header that includes the corner's own and sets the
    temperature after it, so the ratio compares like with like.
    """
    band, fine = parameters.channel_code(params.band_coefficients, frequency)
    own = float(setup.temp)
    temperatures = sorted({*TEMPERATURES, own})
    found = {}
    # The noise measurement's period run is this tuning deck at the same code under the corner's
    # header, so it stands for the corner's own temperature. At tt the included header gave the
    # same waveform to the last digit.
    known = ring_run(params, setup, band, fine)
    for temperature in temperatures:
        if temperature == own and known is not None:
            found[own] = known
            continue
        folder_at = Path(folder) / f"temp{temperature:+g}"
        moved = at_temperature(setup, folder_at, temperature)
        found[temperature] = tuning.measure_tuning(moved, folder_at, [(band, fine)])[(band, fine)]
        log = (folder_at / tuning.point_name(band, fine) / "tuning.log").read_text()
        if analysed_temperatures(log) != {temperature}:
            raise spice.SimulationError(f"{folder_at}: the tuning deck did not run at {temperature:g} C")

    drift = {"temperature": own, "band": band, "fine": fine, "temperatures": temperatures,
             "relative": [float(found[temperature] / found[own]) for temperature in temperatures]}
    parameters.check_drift(drift)
    for temperature, relative in zip(temperatures, drift["relative"]):
        print(f"ring at band {band} FINE {fine}, {temperature:g} C: {found[temperature] / 1e9:.4f} GHz, "
              f"{100 * (relative - 1):+.2f}% from {own:g} C", flush=True)
    return drift
