import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

BITS = 6
# a trim line is a logic level: within this share of VDD of either rail
PIN_BAND = 0.1
# the settled value is the mean over the last stretch of a record
SETTLED_SPAN = 20e-6
# a state left without the start-up cell is read this long after its release: the escape limit
HOLD_SPAN = 50e-6
# the supply peak skips the first microsecond: the trim pins' charge and its numerical ringing
SUPPLY_FROM = 1e-6

FALSE_STATES = {1: "resistor", 2: "gatelow", 3: "zero"}


# MEASUREMENTS
def settle(t, vref, t_start, settled_from):
    """Time from t_start until VREF stays within 1% of its mean from settled_from on."""
    t, vref = measure._pair("t", t, "vref", vref, 2)
    tail = t >= settled_from
    if not tail.any():
        raise measure.MeasurementError(f"record ends at {t[-1]!r}, before {settled_from!r}")
    if t_start >= settled_from:
        raise measure.MeasurementError(f"t_start {t_start!r} not before settled_from {settled_from!r}")
    final = float(np.mean(vref[tail]))
    # the first transient sample is just after zero
    start = max(t_start, float(t[0]))
    return measure.settle_time(t, vref, final, tol=0.01, t_start=start) + start - t_start


def peak(t, values, t_start):
    """Highest value from t_start to the end of the record."""
    t, values = measure._pair("t", t, "values", values, 2)
    keep = t >= t_start
    if not keep.any():
        raise measure.MeasurementError(f"no sample at or after {t_start!r}")
    return float(np.max(values[keep]))


def peak_ratio(t, values, settled_from):
    """Highest value of the record over its mean from settled_from on."""
    t, values = measure._pair("t", t, "values", values, 2)
    tail = t >= settled_from
    if not tail.any():
        raise measure.MeasurementError(f"record ends at {t[-1]!r}, before {settled_from!r}")
    final = float(np.mean(values[tail]))
    if not final > 0:
        raise measure.MeasurementError(f"settled value {final!r} is not positive")
    return float(np.max(values)) / final


def value_at(t, values, instant):
    """Linear interpolation of a record at one instant inside it."""
    t, values = measure._pair("t", t, "values", values, 2)
    if np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("t is not strictly increasing")
    if not t[0] <= instant <= t[-1]:
        raise measure.MeasurementError(f"instant {instant!r} outside record [{t[0]!r}, {t[-1]!r}]")
    return float(np.interp(instant, t, values))


def release_time(t, enable):
    """Instant where the hold's enable falls through one half, once, from high at the start."""
    t, enable = measure._pair("t", t, "enable", enable, 2)
    if np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("t is not strictly increasing")
    high = enable > 0.5
    if not high[0]:
        raise measure.MeasurementError("hold not on at the start of the record")
    edges = np.flatnonzero(high[:-1] != high[1:])
    if edges.size != 1:
        raise measure.MeasurementError(f"{edges.size} hold edges, expected one release")
    k = int(edges[0])
    fraction = (0.5 - enable[k]) / (enable[k + 1] - enable[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def decode_code(levels, vdd, band=PIN_BAND):
    """Trim code from the six buffered trim lines, bit 0 first; each must sit at a rail."""
    levels = measure._vector("levels", levels, BITS)
    if levels.size != BITS:
        raise measure.MeasurementError(f"levels: {levels.size} lines, expected {BITS}")
    vdd = measure._scalar("vdd", vdd)
    if not vdd > 0:
        raise measure.MeasurementError(f"vdd {vdd!r} not positive")
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd) <= band * vdd:
            code |= 1 << bit
        elif abs(level) > band * vdd:
            raise measure.MeasurementError(f"bit {bit}: {level!r} at neither rail of {vdd!r}")
    return code


def worst(values):
    """Largest of named values: (name, value)."""
    if not values:
        raise measure.MeasurementError("no values to pick the worst from")
    checked = {name: measure._scalar(name, value) for name, value in values.items()}
    name = max(checked, key=checked.get)
    return name, checked[name]


# FILES
def read(folder, name, columns):
    return ngspice.read_wrdata(os.path.join(folder, f"{name}.txt"), columns)


def settled_from(t):
    return float(t[-1]) - SETTLED_SPAN


def check_code(folder, code):
    """The code that the deck applied, from the last sample of its trim lines."""
    columns = [f"t{bit}" for bit in range(BITS)] + ["vdd"]
    _, data = read(folder, f"pins_{code}", columns)
    applied = decode_code([data[f"t{bit}"][-1] for bit in range(BITS)], data["vdd"][-1])
    if applied != code:
        raise measure.MeasurementError(f"pins_{code}: code {applied} applied, {code} named")


def state(t, data, instant):
    """B, PTAT voltage and supply current at one instant."""
    return {
        "vb_mv": value_at(t, data["vb"], instant) * 1e3,
        "ptat_mv": value_at(t, data["ptat"], instant) * 1e3,
        "idd_ua": value_at(t, data["idd"], instant) * 1e6,
    }


def window_faults_at(folder, name, temp, instant):
    """Faults of the normal-state window at one instant of a window file."""
    t, data = read(folder, name, ["ptat", "dba", "idd"])
    point = [value_at(t, data[key], instant) for key in ("ptat", "dba", "idd")]
    return measure.window_faults(temp, *point, reference.IDD_NOMINAL)


# BENCHES
def startup(folder, temp, codes):
    """Settling at each code, the worst, and the peaks of VREF, supply current and MBIAS current."""
    settles, vref_peaks, idd_peaks, bias_ratios = {}, {}, {}, {}
    for code in codes:
        check_code(folder, code)
        t, data = read(folder, f"vref_{code}", ["vref"])
        start = settled_from(t)
        reference.check_window_file(os.path.join(folder, f"window_{code}.txt"), temp, start)
        settles[f"settle_code{code}_us"] = settle(t, data["vref"], 0.0, start) * 1e6
        vref_peaks[code] = peak(t, data["vref"], 0.0)
        t, data = read(folder, f"supply_{code}", ["idd", "bias"])
        idd_peaks[code] = peak(t, data["idd"], SUPPLY_FROM) * 1e6
        bias_ratios[code] = peak_ratio(t, data["bias"], settled_from(t))
    figures = dict(settles)
    figures["settle_us"] = worst(settles)[1]
    figures["vref_peak_v"] = worst(vref_peaks)[1]
    figures["idd_peak_ua"] = worst(idd_peaks)[1]
    figures["mbias_peak_ratio"] = worst(bias_ratios)[1]
    return figures


def falsestate(folder, temp, cases):
    """Escape from each held state, the worst, and each state before release and without the start-up cell."""
    escapes, figures = {}, {}
    for case in cases:
        name = FALSE_STATES[case]
        t, held = read(folder, f"held_{case}", ["vb", "ptat", "idd", "en"])
        released = release_time(t, held["en"])
        if not window_faults_at(folder, f"window_{case}", temp, released):
            raise measure.MeasurementError(f"{name}: normal at its release, the hold made no false state")
        for key, value in state(t, held, released).items():
            figures[f"{name}_held_{key}"] = value

        t, data = read(folder, f"vref_{case}", ["vref"])
        start = settled_from(t)
        reference.check_window_file(os.path.join(folder, f"window_{case}.txt"), temp, start)
        escapes[f"escape_{name}_us"] = settle(t, data["vref"], released, start) * 1e6

        t, alone = read(folder, f"nostart_{case}", ["vb", "ptat", "idd", "en"])
        for key, value in state(t, alone, release_time(t, alone["en"]) + HOLD_SPAN).items():
            figures[f"{name}_nostart_{key}"] = value
    figures.update(escapes)
    figures["escape_us"] = worst(escapes)[1]
    return figures


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser()
    benches = parser.add_subparsers(dest="bench", required=True)
    codes = benches.add_parser("startup", help="records vref_C, window_C, supply_C and pins_C for each code C")
    codes.add_argument("--codes", type=int, nargs="+", required=True)
    states = benches.add_parser("falsestate", help="records vref_N, window_N, held_N and nostart_N for each case N")
    states.add_argument("--cases", type=int, nargs="+", required=True, choices=sorted(FALSE_STATES))
    args = parser.parse_args(argv)

    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    if args.bench == "startup":
        figures = startup(folder, temp, args.codes)
    else:
        figures = falsestate(folder, temp, args.cases)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError) as error:
        raise SystemExit(f"settle: {error}")
