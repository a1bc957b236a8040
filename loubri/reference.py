import os
import re
from pathlib import Path

import numpy as np

from loubri import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
TARGET_V = 0.75
CODES = 64
T_TRIM = 27.0
T_LO, T_HI, T_STEP = -40.0, 125.0, 5.0
# design supply current: the normal-state window allows twice this
IDD_NOMINAL = 22e-6

# unit counts of the core strings, for the mirror ratio from node voltages
UNITS_R0, UNITS_RD, UNITS_RP, UNITS_ROUT = 30.0, 4.0, 6.25, 21.0

VECTORS = ["vref", "ptat", "dba", "idd", "va", "vb", "veqb", "ve1"]


# ENVIRONMENT
class Run:
    """One corner or sample, as signoff sets it up."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise SystemExit(f"missing {path}")


def top_cell():
    """The top subcircuit without its includes: signoff supplies the leaf cells."""
    text = (ROOT / "cells" / "loubri.sp").read_text()
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.include\b", line, re.I)]
    return "\n".join(lines) + "\n"


# DECKS
def deck(run, vdd, analysis):
    """A deck around the header and netlist, with static TRIM pins through 1 kohm."""
    code = int(analysis["code"])
    bits = "".join(
        f"Vtrim{bit} tp{bit} 0 {vdd * ((code >> bit) & 1)}\nRtrim{bit} tp{bit} TRIM{bit} 1k\n" for bit in range(6)
    )
    return f"""loubri {analysis['title']}
.include {run.header}
.include {run.netlist}
{top_cell()}
* SUPPLY AND PINS
Vdd VDD 0 {vdd}
{bits}
XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF loubri
* follow-on buffer input
CL VREF 0 0.5p

* ppm-level figures: the default reltol leaves 0.1% in every DC point
.option reltol=1e-5

.control
set num_threads=1
{analysis['control']}
.endc
.end
"""


DEFINE = (
    "let vref = v(vref)\nlet ptat = v(xdut.b) - v(xdut.eqb)\nlet dba = v(xdut.b) - v(xdut.a)\n"
    "let idd = -i(Vdd)\nlet va = v(xdut.a)\nlet vb = v(xdut.b)\nlet veqb = v(xdut.eqb)\nlet ve1 = v(xdut.e1)"
)


def save(path):
    return f"{DEFINE}\nwrdata {path} {' '.join(VECTORS)}"


def simulate(run, name, vdd, analysis, files):
    path = run.folder / f"{name}.sp"
    path.write_text(deck(run, vdd, analysis))
    ngspice.run(path, run.folder)
    return [ngspice.read_wrdata(run.folder / f, VECTORS) for f in files]


# SWEEPS
def operating_point(run, vdd, code, temp=T_TRIM):
    """One DC point at a code; each is solved from scratch, so each shows where the start-up leaves it."""
    analysis = {"title": f"code {code}", "code": code, "control": f"set temp={temp}\nop\n{save(f'code{code}.txt')}"}
    ((_, data),) = simulate(run, f"code{code}", vdd, analysis, [f"code{code}.txt"])
    check_window(np.array([temp]), data, f"code {code}")
    return {key: float(values[0]) for key, values in data.items()}


def search_code(run, vdd, temp=T_TRIM):
    """The code nearest TARGET_V, with the DC points it used.

    DC points are solved one by one rather than swept, because a sweep that flips trim
    inverters falls back to gmin stepping at nearly every point.
    """
    points = {}

    def vref(code):
        points[code] = operating_point(run, vdd, code, temp)
        return points[code]["vref"]

    code, _ = measure.search_code(vref, TARGET_V)
    return code, points


def temperature_sweep(run, vdd, code, step=T_STEP):
    """VREF from -40 to 125 C at one code; the trim point itself comes from the search."""
    control = f"dc temp {T_LO} {T_HI} {step}\n{save('sweep.txt')}"
    analysis = {"title": "temperature sweep", "code": code, "control": control}
    ((temps, data),) = simulate(run, "temperature", vdd, analysis, ["sweep.txt"])
    expected = np.arange(T_LO, T_HI + step / 2, step)
    if temps.size != expected.size or not np.allclose(temps, expected):
        raise ngspice.SimulationError(f"temperature sweep gave {temps.tolist()}")
    check_window(temps, data, "temperature sweep")
    return temps, data


def check_window(temps, data, where):
    faults = measure.window_faults(temps, data["ptat"], data["dba"], data["idd"], IDD_NOMINAL)
    if faults:
        raise SystemExit(f"{where}: outside the normal-state window:\n" + "\n".join(faults[:20]))


def check_window_file(path, temp, after=None):
    """The window at the points a deck wrote with wrdata ptat dba idd, from x = after on."""
    x, data = ngspice.read_wrdata(path, ["ptat", "dba", "idd"])
    keep = x >= after if after is not None else np.ones(x.size, dtype=bool)
    if not keep.any():
        raise SystemExit(f"{path}: no point at or after {after}")
    check_window(np.full(keep.sum(), temp), {key: values[keep] for key, values in data.items()}, str(path))
    return int(keep.sum())


# FIGURES
def mirror_ratio(data):
    """I(MO)/I(MB) from node voltages and unit counts; the unit resistance cancels."""
    i_out = data["vref"] / UNITS_ROUT
    i_b = data["vb"] / UNITS_R0 + (data["vb"] - data["ve1"]) / UNITS_RD + data["ptat"] / UNITS_RP
    return i_out / i_b


def trim_and_drift(run, vdd):
    code, points = search_code(run, vdd)
    v_trim = points[code]["vref"]
    temps, data = temperature_sweep(run, vdd, code)
    ratio = mirror_ratio(data)
    figures = {
        "code": code,
        "vref_error_pct": (v_trim - TARGET_V) / TARGET_V * 100,
        "drift_ppm_per_c": measure.box_drift_ppm_per_c(temps, data["vref"], v_trim, T_LO, T_HI),
        "mirror_ratio_change_pct": (ratio.max() - ratio.min()) / ratio.mean() * 100,
    }
    return figures, points, temps, data


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
