"""Edge-by-edge model of the rxpll loop."""

from rxpll.model.logic import Logic, Presets, run_on_errors
from rxpll.model.loop import Analog, Loop
from rxpll.model.parameters import Parameters, ParameterError
from rxpll.model.runs import loop_presets, step_response

__all__ = ["Analog", "Logic", "Loop", "Parameters", "ParameterError", "Presets", "loop_presets", "run_on_errors",
           "step_response"]
