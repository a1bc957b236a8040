import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import ngspice, reference
from model import fit

OSDI = reference.ROOT / "build" / "model" / "loubri.osdi"
FIT_TEMPS = (reference.T_LO, reference.T_TRIM, reference.T_HI)


# BLOCK RUNS
def unit_resistance(run, temps):
    """One res_high_po unit (w=1 l=30) at each temperature, from 1 V across it."""
    lines = []
    for k, temp in enumerate(temps):
        lines += [f"set temp={temp:g}", "op", f"let r = 1 / i(vr)", f"wrdata unit{k}.txt r"]
    deck = f"""loubri resistor unit
.include {run.header}
VR top 0 -1
XR top 0 0 sky130_fd_pr__res_high_po w=1 l=30
.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""
    path = run.folder / "unit.sp"
    path.write_text(deck)
    ngspice.run(path, run.folder)
    values = np.array([ngspice.read_point(run.folder / f"unit{k}.txt", "r") for k in range(len(temps))])
    if not np.all((values > 5e3) & (values < 20e3)):
        raise SystemExit(f"resistor unit: {values.tolist()} ohm, not near 10 kohm")
    return values


def model_run(run, card, temps, codes):
    """The compiled model at each temperature at the first code, then at each code at 27 C."""
    if not OSDI.is_file():
        raise SystemExit(f"missing {OSDI}: run `make model`")
    lines = []
    for k, temp in enumerate(temps):
        lines += [f"set temp={temp:g}", "op", f"wrdata model_t{k}.txt v(vref)"]
    lines.append(f"set temp={reference.T_TRIM:g}")
    for code in codes:
        lines += [f"altermod loubri_va code={code}", "op", f"wrdata model_c{code}.txt v(vref)"]
    deck = f"""loubri model
.control
pre_osdi {OSDI}
.endc
NVA vref loubri_va
{card}
* the follow-on buffer's input, as on the transistors
RL vref 0 1e12
.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""
    path = run.folder / "model.sp"
    path.write_text(deck)
    ngspice.run(path, run.folder)

    def read(name):
        return ngspice.read_point(run.folder / f"{name}.txt", "v")

    return np.array([read(f"model_t{k}") for k in range(len(temps))]), {c: read(f"model_c{c}") for c in codes}


def main():
    run = reference.Run()
    vdd = run.vdd
    code = reference.NOMINAL_CODE

    # transistors: the nominal code from scratch, every code at 27 C and the sweep's pick,
    # then temperature at the nominal code, where the fit's block results are taken
    # the model describes VREF: the sweep's pick at VREF
    sweep_code, start, nodes, codes, sweep = reference.trim(run, vdd, "vref")
    temps, data = reference.temperature_sweep(run, vdd, code, nodes)
    units = unit_resistance(run, FIT_TEMPS)

    # fit and solve from the three temperatures: the sweep's ends and the 27 C point
    block = {}
    for name in ("vref", "ve1", "va", "vb", "ptat"):
        ends = [float(data[name][np.isclose(temps, t)][0]) for t in (reference.T_LO, reference.T_HI)]
        block[name] = np.array([ends[0], start[name], ends[1]])
    p = fit.solve(FIT_TEMPS, block["vref"], block["ve1"], block["va"], block["ptat"], units, vb=block["vb"])
    card = fit.model_card(p, code)
    (run.folder / "loubri_va.model").write_text(card + "\n")

    # the compiled model against the transistors
    ends = [0, reference.CODES - 1]
    model_t, model_c = model_run(run, card, temps, ends)
    error_t = (model_t - data["vref"]) / data["vref"] * 100
    error_c = [(model_c[c] - sweep["vref"][c]) / sweep["vref"][c] * 100 for c in ends]

    # the code pick from one measurement at 27 C, against the sweep's
    model_code, _ = fit.pick_code(start["vref"], reference.TARGET_V, p)

    figures = {
        "model_error_pct": float(np.max(np.abs(error_t))),
        "model_code0_error_pct": error_c[0],
        "model_code63_error_pct": error_c[1],
        "eta": p["eta"],
        "vg0_v": p["vg0"],
        "m1": p["m1"],
        "m2": p["m2"],
        "n_loop": p["n"],
        "sweep_code": sweep_code,
        "model_code": model_code,
    }
    reference.report(figures)


if __name__ == "__main__":
    main()
