import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, reference
from model import fit

TRIM_VDD = 1.8


def main():
    run = reference.Run()
    figures, start, codes, sweep = reference.trim_and_drift(run, TRIM_VDD)
    target = reference.TARGET_V
    # a step the wrong way is a figure, not a crash: the trim_monotonic row judges it
    steps = measure.trim_steps(codes, sweep["vref"], target)
    figures.update(
        {
            "vref_untrimmed_v": start["vref"],
            "code0_error_pct": (sweep["vref"][0] - target) / target * 100,
            "code63_error_pct": (sweep["vref"][-1] - target) / target * 100,
            "step_pct": steps["max_step_pct"],
            "wrong_steps": steps["wrong_steps"],
        }
    )
    # the model's code from the one 27 C measurement at the nominal code
    model_code, _ = fit.pick_code(start["vref"], target, fit.pick_params(start["vref"]))
    figures["model_code_miss"] = abs(model_code - figures["code"])
    figures["model_code_error_pct"] = (sweep["vref"][model_code] - target) / target * 100
    reference.report(figures)


if __name__ == "__main__":
    main()
