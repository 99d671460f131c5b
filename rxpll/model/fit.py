"""Model parameters of one corner from the block measurements of that corner."""

import re
from pathlib import Path

import numpy as np

from rxpll.benches import dtc
from rxpll.model.parameters import DTC_CODES, Parameters, ParameterError, fit_bands

ROOT = Path(__file__).resolve().parents[2]

# The filter bypass switch is a 16-fin nfet and pfet pair at mid-rail (estimate, not simulated)
BYPASS_OHMS = 5e3
# Logic clock to output, from CKL to BAND, FINE, CODE and P at the blocks
LOGIC_DELAY = 0.5e-9

FILTER_PARTS = {
    "resistor": re.compile(r"(?im)^rstarve\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)\s*\*\s*r_scale\s*\}"),
    "capacitor": re.compile(r"(?im)^cstarve\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)\s*\*\s*c_scale\s*\}"),
}


def dtc_codes():
    """Codes the DTC transfer is measured at: 0, each coarse bit alone and every fine code."""
    return [0] + [1 << bit for bit in dtc.COARSE_BITS] + list(range(1, dtc.FINE))


def dtc_curve(transfer):
    """Delay of all 1024 codes from the measured ones, coarse bits adding to the fine curve."""
    missing = [code for code in dtc_codes() if code not in transfer]
    if missing:
        raise ParameterError(f"the DTC transfer lacks codes {missing[:5]}")
    coarse = [transfer[1 << bit] for bit in dtc.COARSE_BITS]
    fine = [transfer[code] for code in range(dtc.FINE)]
    delays = dtc.combine(transfer[0], coarse, fine)
    if delays.size != DTC_CODES:
        raise ParameterError("the DTC curve does not cover every code")
    return delays


def filter_time_constants(r_scale, c_scale, netlist=None):
    """The DCO bias filter's time constant, and the one with its resistor bypassed, at a corner."""
    text = Path(netlist or ROOT / "analog" / "dco.sp").read_text()
    found = {}
    for name, pattern in FILTER_PARTS.items():
        match = pattern.search(text)
        if not match:
            raise ParameterError(f"no {name} of the bias filter in {netlist or 'analog/dco.sp'}")
        found[name] = float(match[1])
    capacitor = found["capacitor"] * c_scale
    return found["resistor"] * r_scale * capacitor, BYPASS_OHMS * capacitor


def from_blocks(corner, generated, tuning, thresholds, refbuf, transfer, divider, scales, noise=None, sources=None):
    """Parameters from what rxpll.blocks measured at one corner.

    tuning is {(band, fine): Hz}, thresholds the 32 TDC thresholds, refbuf the arm, clear and
    CKL delays, transfer the DTC's {code: seconds}, divider the MMD delay, retimer clock-to-Q and
    placement, and scales the corner's r_scale and c_scale.
    """
    thresholds = np.sort(np.asarray(thresholds, dtype=float))
    filter_tau, bypass_tau = filter_time_constants(scales["r_scale"], scales["c_scale"])
    return Parameters(
        corner=corner,
        generated=generated,
        ref_period=4e-9,
        band_coefficients=fit_bands(tuning),
        tdc_thresholds=thresholds.tolist(),
        tdc_arm=refbuf["arm"],
        tdc_clear=refbuf["clear"],
        ckl_delay=refbuf["ckl"],
        logic_delay=LOGIC_DELAY,
        dtc_delays=dtc_curve(transfer).tolist(),
        mmd_delay=divider["mmd"],
        retime_periods=divider["retime_periods"],
        retimer_ckq=divider["ckq"],
        filter_tau=filter_tau,
        bypass_tau=bypass_tau,
        sources=sources or {},
        noise=noise or {},
    )
