import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, reference

NOMINAL_CODE = 31
# the sample's own drift, reported only: 15 C steps keep 20 samples short
SAMPLE_STEP = 15.0
TRIM_VDD = 1.8


def main():
    run = reference.Run()
    code, points = reference.search_code(run, TRIM_VDD)
    for end in (0, 1, reference.CODES - 2, reference.CODES - 1, NOMINAL_CODE):
        if end not in points:
            points[end] = reference.operating_point(run, TRIM_VDD, end)
    v_trim = points[code]["vref"]
    temps, data = reference.temperature_sweep(run, TRIM_VDD, code, SAMPLE_STEP)

    target = reference.TARGET_V
    reference.report(
        {
            "code": code,
            "vref_error_pct": (v_trim - target) / target * 100,
            "vref_untrimmed_v": points[NOMINAL_CODE]["vref"],
            "code0_error_pct": (points[0]["vref"] - target) / target * 100,
            "code63_error_pct": (points[reference.CODES - 1]["vref"] - target) / target * 100,
            "drift_ppm_per_c": measure.box_drift_ppm_per_c(temps, data["vref"], v_trim, reference.T_LO, reference.T_HI),
        }
    )
    # steps at both ends and beside the chosen code; the first is the largest by design
    steps = sorted(c for c in points if c + 1 in points)
    step = max(abs(points[c + 1]["vref"] - points[c]["vref"]) for c in steps) / target * 100
    print(f"step_pct = {step:.4g}")


if __name__ == "__main__":
    main()
