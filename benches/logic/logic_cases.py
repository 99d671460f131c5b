"""Self-checking cases of the logic bench, run by cocotb around rxpll_logic and the model."""

import importlib
import json
import os
from pathlib import Path

import cocotb

from rxpll.model.cosim import Harness


class Checks:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.figures = {}

    def check(self, label, passed, detail=""):
        self.items.append({"name": label, "passed": bool(passed), "detail": str(detail)})
        cocotb.log.info("%s %s: %s %s", "PASS" if passed else "FAIL", self.name, label, detail)

    def save(self):
        failures = sum(not item["passed"] for item in self.items)
        if not self.items:
            failures = 1
        result = {"case": self.name, "failures": failures, "checks": self.items, "figures": self.figures}
        folder = Path(os.environ["RXPLL_CASE_DIR"])
        (folder / f"case_{self.name}.json").write_text(json.dumps(result, indent=1))
        return failures


def settings():
    return json.loads(os.environ.get("RXPLL_SETTINGS", "{}"))


def analog_side(**overrides):
    """The analog side named in the settings, built from the model's parameter file."""
    chosen = settings().get("analog", "rxpll.model.cosim:model_analog")
    module, name = chosen.split(":")
    factory = getattr(importlib.import_module(module), name)
    return factory(os.environ["RXPLL_MODEL_FILE"], **overrides)


@cocotb.test()
async def smoke(dut):
    checks = Checks("smoke")
    harness = Harness(dut, analog_side())
    await harness.start()
    await harness.run(int(settings().get("cycles", 2000)))
    errors = harness.history["phase_error"][-200:]
    for k in range(0, len(harness.history["fine"]), 100):
        cocotb.log.info("cycle %d fine %d code %d p %d error %.1f ps stops %d", k, harness.history["fine"][k],
                        harness.history["dtc_code"][k], harness.history["p"][k], harness.history["phase_error"][k] * 1e12,
                        harness.history["stops"][k])
    worst = max(abs(e) for e in errors)
    checks.figures["worst_ps"] = worst * 1e12
    checks.figures["fine"] = harness.history["fine"]
    checks.figures["code"] = harness.history["dtc_code"]
    checks.figures["error"] = harness.history["error"]
    checks.figures["p"] = harness.history["p"]
    checks.figures["phase"] = [e * 1e12 for e in harness.history["phase_error"]]
    checks.check("phase error within 5 ps over the last 200 cycles", worst < 5e-12, f"{worst * 1e12:.2f} ps")
    checks.save()
