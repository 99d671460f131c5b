"""Block parameters of one corner, as the loop model reads them."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from rxpll import thresholds as tdc_order

BANDS = 32
FINES = 256
DTC_CODES = 1024
REF_PERIOD = 4e-9


class ParameterError(ValueError):
    """A parameter set that is incomplete, garbled or physically impossible."""


@dataclasses.dataclass
class Parameters:
    corner: str
    generated: str
    ref_period: float
    band_coefficients: list
    tdc_thresholds: list
    tdc_arm: float
    tdc_clear: float
    ckl_delay: float
    logic_delay: float
    dtc_delays: list
    mmd_delay: float
    retime_periods: float
    retimer_ckq: float
    filter_tau: float
    bypass_tau: float
    sources: dict = dataclasses.field(default_factory=dict)
    noise: dict = dataclasses.field(default_factory=dict)
    drift: dict = None

    def __post_init__(self):
        coefficients = np.asarray(self.band_coefficients, dtype=float)
        if coefficients.shape != (BANDS, 3) or not np.all(np.isfinite(coefficients)):
            raise ParameterError(f"band_coefficients must be {BANDS} rows of three finite numbers")
        self.frequencies = np.array([np.polyval(row, np.arange(FINES)) for row in coefficients])
        if np.any(self.frequencies <= 0):
            raise ParameterError("the tuning fit reaches zero frequency")

        thresholds = np.asarray(self.tdc_thresholds, dtype=float)
        if thresholds.shape != (tdc_order.LATCHES,) or not np.all(np.isfinite(thresholds)):
            raise ParameterError(f"tdc_thresholds must hold {tdc_order.LATCHES} finite values")
        self.thresholds = thresholds

        delays = np.asarray(self.dtc_delays, dtype=float)
        if delays.shape != (DTC_CODES,) or not np.all(np.isfinite(delays)):
            raise ParameterError(f"dtc_delays must hold {DTC_CODES} finite values")
        self.delays = delays

        for name in ("ref_period", "tdc_clear", "ckl_delay", "logic_delay", "retime_periods", "filter_tau",
                     "bypass_tau"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        for name in ("tdc_arm", "mmd_delay", "retimer_ckq"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ParameterError(f"{name} must be a number of zero or more, not {value!r}")
        if self.ckl_delay + self.logic_delay >= self.ref_period / 2:
            raise ParameterError("the logic's writes land after the next REF edge")
        if self.drift is not None:
            check_drift(self.drift)

    # Derived figures

    def frequency(self, band, fine):
        return self.frequencies[band, fine]

    @property
    def centre(self):
        """STOP less START at which the decoder reads zero, between thresholds 15 and 16."""
        return 0.5 * (self.thresholds[15] + self.thresholds[16])

    @property
    def tdc_step(self):
        return tdc_order.lsb(self.thresholds)

    @property
    def dtc_step(self):
        return (self.delays[-1] - self.delays[0]) / (DTC_CODES - 1)

    def fine_gain(self, band, fine, span=8):
        """Hz per FINE code about a code, from the tuning fit."""
        low, high = max(fine - span, 0), min(fine + span, FINES - 1)
        return (self.frequencies[band, high] - self.frequencies[band, low]) / (high - low)

    def relative_frequency(self, temperature):
        """Ring frequency at a temperature over that at the corner's own, straight between the
        measured temperatures. A set without a measured drift raises, since no drift is not the
        same as a drift of zero."""
        if self.drift is None:
            raise ParameterError(f"parameter set {self.corner} holds no drift of the ring with temperature")
        temperatures, relative = self.drift["temperatures"], self.drift["relative"]
        if not (isinstance(temperature, (int, float)) and temperatures[0] <= temperature <= temperatures[-1]):
            raise ParameterError(f"{temperature!r} C is outside the measured {temperatures[0]:g} to "
                                 f"{temperatures[-1]:g} C")
        return float(np.interp(temperature, temperatures, relative))

    def channel(self, frequency):
        """BAND whose mid code is nearest the frequency, and the FINE nearest it there, as a real number."""
        return channel(self.frequencies, frequency)

    # Files

    def to_json(self):
        fields = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        for name in ("band_coefficients", "tdc_thresholds", "dtc_delays"):
            fields[name] = np.asarray(fields[name], dtype=float).tolist()
        return fields

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_json(), indent=1) + "\n")

    @classmethod
    def from_json(cls, data):
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
        if not isinstance(data, dict):
            raise ParameterError("a parameter set must be a JSON object")
        if missing := sorted(required - set(data)):
            raise ParameterError(f"parameter set lacks {', '.join(missing)}")
        if unknown := sorted(set(data) - names):
            raise ParameterError(f"parameter set has unknown keys {', '.join(unknown)}")
        return cls(**data)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        return cls.from_json(data)


def check_drift(drift):
    """Raise unless drift holds the corner's temperature, the code it was measured at, and the
    relative frequency at two or more rising temperatures, 1 at the corner's own."""
    if not isinstance(drift, dict):
        raise ParameterError("drift must be an object")
    if missing := sorted({"temperature", "band", "fine", "temperatures", "relative"} - set(drift)):
        raise ParameterError(f"drift lacks {', '.join(missing)}")
    temperatures = np.asarray(drift["temperatures"], dtype=float)
    relative = np.asarray(drift["relative"], dtype=float)
    if temperatures.ndim != 1 or temperatures.size < 2 or relative.shape != temperatures.shape:
        raise ParameterError("drift needs two or more temperatures, each with its relative frequency")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(relative)) and np.all(relative > 0)):
        raise ParameterError("drift holds a value that is not a finite, positive number")
    if np.any(np.diff(temperatures) <= 0):
        raise ParameterError("drift temperatures must rise")
    own = drift["temperature"]
    if own not in drift["temperatures"] or abs(relative[list(temperatures).index(own)] - 1) > 1e-12:
        raise ParameterError(f"drift is not 1 at the corner's own temperature ({own!r} C)")
    if not (0 <= drift["band"] < BANDS and 0 <= drift["fine"] < FINES):
        raise ParameterError(f"drift code ({drift['band']}, {drift['fine']}) is outside the code range")


def fit_bands(points):
    """Quadratic frequency against FINE for all 32 bands from measured (band, fine): Hz points.

    A band with three points or more gets its own quadratic, one with two a straight line. A band
    without points takes its neighbours' curves, interpolated code by code, and the fit of the
    result is stored, so an unmeasured band is only as good as the bands beside it.
    """
    by_band = {}
    for (band, fine), hz in points.items():
        if not (0 <= band < BANDS and 0 <= fine < FINES):
            raise ParameterError(f"tuning point ({band}, {fine}) is outside the code range")
        if not (math.isfinite(hz) and hz > 0):
            raise ParameterError(f"tuning point ({band}, {fine}) has no frequency")
        by_band.setdefault(band, []).append((fine, hz))
    curves = {}
    for band, rows in by_band.items():
        codes, hz = np.array(sorted(rows)).T
        if codes.size < 2:
            continue
        order = 2 if codes.size >= 3 else 1
        curves[band] = np.polyfit(codes, hz, order)
    if not curves:
        raise ParameterError("no band has two tuning points")
    fine = np.arange(FINES)
    measured = sorted(curves)
    rows = []
    for band in range(BANDS):
        if band in curves:
            row = np.polyfit(fine, np.polyval(curves[band], fine), 2)
        elif len(measured) == 1:
            row = np.polyfit(fine, np.polyval(curves[measured[0]], fine), 2)
        else:
            upper = min(max(int(np.searchsorted(measured, band)), 1), len(measured) - 1)
            low, high = measured[upper - 1], measured[upper]
            share = (band - low) / (high - low)
            values = (1 - share) * np.polyval(curves[low], fine) + share * np.polyval(curves[high], fine)
            row = np.polyfit(fine, values, 2)
        rows.append(row.tolist())
    return rows


def channel(frequencies, frequency):
    """BAND whose mid code is nearest the frequency, and the FINE that reaches it there, as a real number."""
    band = int(np.argmin(np.abs(frequencies[:, FINES // 2] - frequency)))
    curve = frequencies[band]
    if np.any(np.diff(curve) <= 0):
        raise ParameterError(f"band {band} does not rise with FINE")
    if not curve[0] <= frequency <= curve[-1]:
        raise ParameterError(f"{frequency / 1e9:.4f} GHz is outside band {band}")
    return band, float(np.interp(frequency, curve, np.arange(FINES)))


def channel_code(band_coefficients, frequency):
    """(BAND, FINE) codes nearest the frequency, from band coefficients as fit_bands gives them."""
    frequencies = np.array([np.polyval(row, np.arange(FINES)) for row in band_coefficients])
    band, fine = channel(frequencies, frequency)
    return band, int(round(fine))
