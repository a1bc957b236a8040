import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, reference
from model import fit

TRIM_VDD = 1.8


def main():
    run = reference.Run()
    target = reference.TARGET_V
    sweep_code, start, nodes, codes, sweep = reference.trim(run, TRIM_VDD)
    # the trim procedure's code: the model's, from one 27 C measurement of VREFBUF at the nominal code
    measured = start["vrefbuf"]
    model_code, _ = fit.pick_code(measured, target, fit.pick_params(measured))
    figures = reference.model_code_figures(codes, sweep["vref"], sweep_code, model_code, target)
    buffered = reference.model_code_figures(codes, sweep["vrefbuf"], sweep_code, model_code, target)
    figures["vrefbuf_error_pct"] = buffered["vref_error_pct"]
    figures["model_code_buf_error_pct"] = buffered["model_code_error_pct"]
    # the buffer's offset at the nominal code, 27 C
    figures["buffer_offset_uv"] = (start["vrefbuf"] - start["vref"]) * 1e6
    # drift at the code the procedure sets, VREF and VREFBUF; one temperature sweep a sample
    v_buf = buffered["model_code_vref_v"]
    figures.update(reference.drift_at_code(run, TRIM_VDD, model_code, figures["model_code_vref_v"], nodes, v_buf=v_buf))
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
    reference.report(figures)


if __name__ == "__main__":
    main()
