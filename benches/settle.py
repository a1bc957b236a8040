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

# POWER-DOWN
# the supply current with PD high is the mean over this stretch, ending just before PD falls
PD_SPAN = 100e-6
PD_GUARD = 1e-6
# and is read only after PD has been high this long: the slow nodes have settled
PD_SETTLE = 800e-6
# PD took GATE within this of VDD while it was high
GATE_BAND = 0.1
# the core was off at the release: VREF under this share of its settled value
OFF_SHARE = 0.1
# the normal state before PD rises is checked over this stretch, ending PD_GUARD before
# PD's half point: the edge itself charges GATE and the inverters from VDD
RUNNING_SPAN = 20e-6
# the cases other than wake-up run at the nominal code
PD_CODE = 31

# BUFFERED OUTPUT
# VREFBUF's fine settling after the timer's release, printed: 0.01%
FINE_TOL = 1e-4


# MEASUREMENTS
def settle(t, vref, t_start, settled_from, tol=0.01):
    """Time from t_start until VREF stays within tol (1%) of its mean from settled_from on."""
    t, vref = measure._pair("t", t, "vref", vref, 2)
    tail = t >= settled_from
    if not tail.any():
        raise measure.MeasurementError(f"record ends at {t[-1]!r}, before {settled_from!r}")
    if t_start >= settled_from:
        raise measure.MeasurementError(f"t_start {t_start!r} not before settled_from {settled_from!r}")
    final = float(np.mean(vref[tail]))
    # the first transient sample is just after zero
    start = max(t_start, float(t[0]))
    return measure.settle_time(t, vref, final, tol=tol, t_start=start) + start - t_start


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


def hold_release(t, hold, vdd):
    """Instant where the filter's HOLD falls through half the supply, once, after being high.

    vdd is the supply's record: HOLD follows it up the ramp.
    """
    t, hold = measure._pair("t", t, "hold", hold, 2)
    t, vdd = measure._pair("t", t, "vdd", vdd, 2)
    if np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("t is not strictly increasing")
    if not vdd[-1] > 0:
        raise measure.MeasurementError(f"supply {vdd[-1]!r} not positive at the end")
    level = vdd / 2
    high = hold > level
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if falls.size != 1:
        raise measure.MeasurementError(f"{falls.size} falls of HOLD, expected one release")
    k = int(falls[0])
    if rises.size and rises[-1] > k:
        raise measure.MeasurementError("HOLD rose again after its release")
    d_now, d_next = hold[k] - level[k], hold[k + 1] - level[k + 1]
    return float(t[k] + d_now / (d_now - d_next) * (t[k + 1] - t[k]))


def buffered(folder, name, t_vref, vref, t_from=0.0, fine=True):
    """VREFBUF's settling from t_from, the timer's release, its margin over VREF's settling and,
    with fine, the settling to 0.01% after the release: after the release VREFBUF follows CF, which
    closes on VREF with RF*CF (about 320 us), so that needs a long record."""
    t, data = read(folder, name, ["vrefbuf", "hold", "vdd"])
    start = settled_from(t)
    # the release that follows t_from: HOLD is high from there on until it
    after = t >= t_from
    if after.sum() < 2:
        raise measure.MeasurementError(f"{name}: no record after {t_from!r}")
    release = hold_release(t[after], data["hold"][after], data["vdd"][after])
    if release <= t_from:
        raise measure.MeasurementError(f"{name}: the timer released at {release!r}, before {t_from!r}")
    if release >= start:
        raise measure.MeasurementError(f"{name}: the timer released at {release!r}, within the settled stretch")
    vref_time = settle(t_vref, vref, t_from, settled_from(t_vref))
    figures = {
        "settle": settle(t, data["vrefbuf"], t_from, start),
        "release": release - t_from,
        "margin": release - t_from - vref_time,
    }
    if fine:
        figures["fine"] = settle(t, data["vrefbuf"], release, start, tol=FINE_TOL)
    return figures


def pulse_edges(t, level, threshold):
    """Rising and falling instants of one high pulse through threshold, low at the start and the end."""
    t, level = measure._pair("t", t, "level", level, 2)
    threshold = measure._scalar("threshold", threshold)
    if np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("t is not strictly increasing")
    high = level > threshold
    if high[0] or high[-1]:
        raise measure.MeasurementError("pulse not low at the start and the end of the record")
    edges = np.flatnonzero(high[:-1] != high[1:])
    if edges.size != 2:
        raise measure.MeasurementError(f"{edges.size} edges, expected one rise and one fall")
    instants = []
    for k in edges:
        fraction = (threshold - level[k]) / (level[k + 1] - level[k])
        instants.append(float(t[k] + fraction * (t[k + 1] - t[k])))
    return instants[0], instants[1]


def average(t, values, t_from, t_to):
    """Mean of a record from t_from to t_to, trapezoidal, the ends interpolated."""
    t, values = measure._pair("t", t, "values", values, 2)
    if np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("t is not strictly increasing")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise measure.MeasurementError(f"span [{t_from!r}, {t_to!r}] not inside record [{t[0]!r}, {t[-1]!r}]")
    inside = (t > t_from) & (t < t_to)
    if inside.sum() < 2:
        raise measure.MeasurementError(f"fewer than two samples inside [{t_from!r}, {t_to!r}]")
    x = np.concatenate([[t_from], t[inside], [t_to]])
    y = np.concatenate([[np.interp(t_from, t, values)], values[inside], [np.interp(t_to, t, values)]])
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (t_to - t_from))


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


def check_code(folder, code, name=None):
    """The code that the deck applied, from the last sample of its trim lines."""
    name = name or f"pins_{code}"
    columns = [f"t{bit}" for bit in range(BITS)] + ["vdd"]
    _, data = read(folder, name, columns)
    applied = decode_code([data[f"t{bit}"][-1] for bit in range(BITS)], data["vdd"][-1])
    if applied != code:
        raise measure.MeasurementError(f"{name}: code {applied} applied, {code} named")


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
    buf_settles, releases, margins = {}, {}, {}
    for code in codes:
        check_code(folder, code)
        t, data = read(folder, f"vref_{code}", ["vref"])
        start = settled_from(t)
        reference.check_window_file(os.path.join(folder, f"window_{code}.txt"), temp, start)
        settles[f"settle_code{code}_us"] = settle(t, data["vref"], 0.0, start) * 1e6
        vref_peaks[code] = peak(t, data["vref"], 0.0)
        buf = buffered(folder, f"vrefbuf_{code}", t, data["vref"], fine=False)
        buf_settles[f"settle_buf_code{code}_us"] = buf["settle"] * 1e6
        releases[f"release_code{code}_us"] = buf["release"] * 1e6
        margins[code] = -buf["margin"] * 1e6
        t, data = read(folder, f"supply_{code}", ["idd", "bias"])
        idd_peaks[code] = peak(t, data["idd"], SUPPLY_FROM) * 1e6
        bias_ratios[code] = peak_ratio(t, data["bias"], settled_from(t))
    figures = dict(settles)
    figures["settle_us"] = worst(settles)[1]
    for group in (buf_settles, releases):
        figures.update(group)
    figures["settle_buf_us"] = worst(buf_settles)[1]
    figures["release_margin_us"] = -worst(margins)[1]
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


def powerdown_case(folder, temp, name, code):
    """One PD pulse: the instants of its edges, the settling from its fall, and checks that it acted.

    Returns (rise, fall, settle time, VREF peak after the fall, the pd record).
    """
    check_code(folder, code, f"pins_{name}")
    t, pin = read(folder, f"pd_{name}", ["pd", "gate", "vdd", "idd"])
    vdd = float(pin["vdd"][-1])
    rise, fall = pulse_edges(t, pin["pd"], vdd / 2)
    held = (t >= rise) & (t <= fall)
    if not held.any():
        raise measure.MeasurementError(f"{name}: no sample while PD was high")
    gap = float(np.min(pin["vdd"][held] - pin["gate"][held]))
    if gap > GATE_BAND:
        raise measure.MeasurementError(f"{name}: GATE stayed {gap!r} V under VDD while PD was high")

    t_v, data = read(folder, f"vref_{name}", ["vref"])
    start = settled_from(t_v)
    if fall >= start:
        raise measure.MeasurementError(f"{name}: PD falls at {fall!r}, within the settled stretch")
    window = os.path.join(folder, f"window_{name}.txt")
    reference.check_window_file(window, temp, start)
    final = float(np.mean(data["vref"][t_v >= start]))
    time = settle(t_v, data["vref"], fall, start)
    if time == 0.0:
        raise measure.MeasurementError(f"{name}: VREF never left 1% of {final!r}, PD did not reach the core")
    return rise, fall, time, peak(t_v, data["vref"], fall), (t, pin, t_v, data["vref"], final)


def running_before(folder, temp, name, rise):
    """The normal-state window over the stretch before PD rises."""
    t, data = read(folder, f"window_{name}", ["ptat", "dba", "idd"])
    keep = (t >= rise - RUNNING_SPAN) & (t < rise - PD_GUARD)
    if not keep.any():
        raise measure.MeasurementError(f"{name}: no window point before PD rises at {rise!r}")
    faults = measure.window_faults(temp, data["ptat"][keep], data["dba"][keep], data["idd"][keep], reference.IDD_NOMINAL)
    if faults:
        raise measure.MeasurementError(f"{name}: not running before PD rose: " + "; ".join(faults[:5]))


def powerdown(folder, temp, codes):
    """Supply current with PD high and wake-up at each code, a 1 us pulse, and PD held through the ramp."""
    currents, wakes, peaks, figures = {}, {}, {}, {}
    buf_wakes, margins, lows = {}, {}, {}
    for code in codes:
        name = f"wake{code}"
        rise, fall, time, top, (t, pin, t_v, vref, final) = powerdown_case(folder, temp, name, code)
        running_before(folder, temp, name, rise)
        t_to = fall - PD_GUARD
        t_from = t_to - PD_SPAN
        if t_from < rise + PD_SETTLE:
            raise measure.MeasurementError(f"{name}: PD high {fall - rise!r} s, the current needs {PD_SETTLE + PD_SPAN!r}")
        if value_at(t_v, vref, fall) > OFF_SHARE * final:
            raise measure.MeasurementError(f"{name}: VREF still {value_at(t_v, vref, fall)!r} V as PD falls")
        currents[f"pd_current_code{code}_na"] = average(t, pin["idd"], t_from, t_to) * 1e9
        wakes[f"wake_code{code}_us"] = time * 1e6
        peaks[name] = top
        buf = buffered(folder, f"vrefbuf_{name}", t_v, vref, fall, fine=False)
        buf_wakes[f"wake_buf_code{code}_us"] = buf["settle"] * 1e6
        margins[name] = -buf["margin"] * 1e6
        t_b, data_b = read(folder, f"vrefbuf_{name}", ["vrefbuf", "hold", "vdd"])
        lows[name] = peak(t_b[t_b <= t_to], data_b["vrefbuf"][t_b <= t_to], t_from) * 1e3

    rise, fall, time, top, (_, _, t_v, vref, _) = powerdown_case(folder, temp, "pulse", PD_CODE)
    running_before(folder, temp, "pulse", rise)
    figures["pulse_us"] = time * 1e6
    peaks["pulse"] = top
    buf = buffered(folder, "vrefbuf_pulse", t_v, vref, fall, fine=False)
    figures["pulse_buf_us"] = buf["settle"] * 1e6
    margins["pulse"] = -buf["margin"] * 1e6

    rise, fall, time, top, (_, _, t_v, vref, final) = powerdown_case(folder, temp, "ramp", PD_CODE)
    if value_at(t_v, vref, fall) > OFF_SHARE * final:
        raise measure.MeasurementError(f"ramp: VREF already {value_at(t_v, vref, fall)!r} V as PD falls")
    figures["ramp_wake_us"] = time * 1e6
    peaks["ramp"] = top
    buf = buffered(folder, "vrefbuf_ramp", t_v, vref, fall)
    figures["ramp_wake_buf_us"] = buf["settle"] * 1e6
    margins["ramp"] = -buf["margin"] * 1e6
    figures["ramp_release_us"] = buf["release"] * 1e6
    figures["ramp_fine_buf_us"] = buf["fine"] * 1e6

    figures.update(currents)
    figures["pd_current_na"] = worst(currents)[1]
    figures.update(wakes)
    figures["wake_us"] = worst(wakes)[1]
    figures["wake_vref_peak_v"] = worst(peaks)[1]
    figures.update(buf_wakes)
    figures["wake_buf_us"] = worst(buf_wakes)[1]
    figures["wake_release_margin_us"] = -worst(margins)[1]
    figures["pd_vrefbuf_mv"] = worst(lows)[1]
    return figures


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser()
    benches = parser.add_subparsers(dest="bench", required=True)
    codes = benches.add_parser("startup", help="records vref_C, window_C, supply_C and pins_C for each code C")
    codes.add_argument("--codes", type=int, nargs="+", required=True)
    states = benches.add_parser("falsestate", help="records vref_N, window_N, held_N and nostart_N for each case N")
    states.add_argument("--cases", type=int, nargs="+", required=True, choices=sorted(FALSE_STATES))
    sleep = benches.add_parser("powerdown", help="records vref_, window_, pd_ and pins_ of wakeC for each code C, pulse and ramp")
    sleep.add_argument("--codes", type=int, nargs="+", required=True)
    args = parser.parse_args(argv)

    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    if args.bench == "startup":
        figures = startup(folder, temp, args.codes)
    elif args.bench == "powerdown":
        figures = powerdown(folder, temp, args.codes)
    else:
        figures = falsestate(folder, temp, args.cases)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError) as error:
        raise SystemExit(f"settle: {error}")
