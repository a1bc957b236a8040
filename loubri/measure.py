import math

import numpy as np

K_OVER_Q = 8.617333262e-5
KELVIN_OFFSET = 273.15


class MeasurementError(ValueError):
    """Input a measurement cannot be made from."""


class WindowError(MeasurementError):
    """Reference outside its normal-state window."""

    def __init__(self, faults):
        self.faults = list(faults)
        super().__init__("; ".join(self.faults))


# INPUT CHECKS
def _vector(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numbers: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} points, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or inf")
    return array


def _pair(x_name, x, y_name, y, minimum):
    x = _vector(x_name, x, minimum)
    y = _vector(y_name, y, minimum)
    if x.size != y.size:
        raise MeasurementError(f"{x_name} has {x.size} points, {y_name} has {y.size}")
    return x, y


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: not finite: {value!r}")
    return number


def _codes(codes, values, minimum):
    raw = np.asarray(codes)
    if raw.dtype == bool:
        raise MeasurementError("codes: booleans are not trim codes")
    codes, values = _pair("codes", codes, "values", values, minimum)
    if not np.all(codes == np.round(codes)):
        raise MeasurementError(f"codes: not all integers: {codes.tolist()}")
    codes = codes.astype(np.int64)
    if np.unique(codes).size != codes.size:
        raise MeasurementError(f"codes: duplicates in {codes.tolist()}")
    return codes, values


# TEMPERATURE DRIFT
def box_drift_ppm_per_c(temps_c, values, v_ref, t_lo=-40.0, t_hi=125.0):
    """Box-method temperature coefficient in ppm/C."""
    temps, values = _pair("temps_c", temps_c, "values", values, 3)
    v_ref = _scalar("v_ref", v_ref)
    t_lo = _scalar("t_lo", t_lo)
    t_hi = _scalar("t_hi", t_hi)
    if v_ref <= 0:
        raise MeasurementError(f"v_ref must be positive, got {v_ref}")
    if t_hi <= t_lo:
        raise MeasurementError(f"t_hi {t_hi} must exceed t_lo {t_lo}")
    tolerance = 1e-6
    outside = (temps < t_lo - tolerance) | (temps > t_hi + tolerance)
    if outside.any():
        raise MeasurementError(f"temperatures outside [{t_lo}, {t_hi}]: {temps[outside].tolist()}")
    ordered = np.sort(temps)
    if np.any(np.diff(ordered) <= tolerance):
        raise MeasurementError(f"duplicate temperatures in {temps.tolist()}")
    for end in (t_lo, t_hi):
        if not np.any(np.abs(temps - end) <= tolerance):
            raise MeasurementError(f"temperature end point {end} C missing from {temps.tolist()}")
    spread = values.max() - values.min()
    return spread / (v_ref * (t_hi - t_lo)) * 1e6


# TRIM
def pick_code(codes, values, target):
    """Code whose value is nearest target: (code, value, error_pct)."""
    codes, values = _codes(codes, values, 1)
    target = _scalar("target", target)
    if target == 0:
        raise MeasurementError("target must be non-zero")
    # lower code wins a tie
    order = np.argsort(codes, kind="stable")
    distance = np.abs(values[order] - target)
    best = order[int(np.argmin(distance))]
    value = float(values[best])
    return int(codes[best]), value, (value - target) / target * 100


def trim_steps(codes, values, target):
    """Step size, monotonicity and range of a trim code sweep."""
    codes, values = _codes(codes, values, 2)
    target = _scalar("target", target)
    if target == 0:
        raise MeasurementError("target must be non-zero")
    order = np.argsort(codes)
    codes = codes[order]
    values = values[order]
    gaps = np.flatnonzero(np.diff(codes) != 1)
    if gaps.size:
        missing = codes[gaps[0]] + 1
        raise MeasurementError(f"codes not contiguous: {missing} missing from {codes.tolist()}")
    steps = np.diff(values)
    # the direction is that of most steps; a flat step counts as wrong
    direction = np.sign(np.sum(np.sign(steps)))
    wrong = int(np.sum(np.sign(steps) != direction)) if direction != 0 else steps.size
    return {
        "max_step_pct": float(np.max(np.abs(steps)) / abs(target) * 100),
        "monotonic": wrong == 0,
        "wrong_steps": wrong,
        "range_lo_pct": float((values.min() - target) / target * 100),
        "range_hi_pct": float((values.max() - target) / target * 100),
    }


def _contiguous(codes, values):
    order = np.argsort(codes)
    codes = codes[order]
    gaps = np.flatnonzero(np.diff(codes) != 1)
    if gaps.size:
        missing = codes[gaps[0]] + 1
        raise MeasurementError(f"codes not contiguous: {missing} missing from {codes.tolist()}")
    return codes, values[order]


def step_ptat_error_pct(codes_ref, values_ref, codes, values, temp_c, temp_ref_c=27.0):
    """Worst step of a code sweep at temp_c against its size at temp_ref_c times T/T_ref, in %.

    The trim steps are PTAT, so each should scale with absolute temperature. Returns the
    largest abs(step(T) / (step(T_ref) * T/T_ref) - 1) * 100 over all steps, kelvin throughout.
    """
    codes_ref, values_ref = _contiguous(*_codes(codes_ref, values_ref, 2))
    codes, values = _contiguous(*_codes(codes, values, 2))
    if not np.array_equal(codes_ref, codes):
        raise MeasurementError(f"codes differ: {codes_ref.tolist()} against {codes.tolist()}")
    temp_c = _scalar("temp_c", temp_c)
    temp_ref_c = _scalar("temp_ref_c", temp_ref_c)
    if temp_c <= -KELVIN_OFFSET or temp_ref_c <= -KELVIN_OFFSET:
        raise MeasurementError(f"temperatures {temp_c} and {temp_ref_c} C: at or below absolute zero")
    steps_ref = np.diff(values_ref)
    if np.any(steps_ref == 0):
        raise MeasurementError(f"a flat step at {temp_ref_c} C: no size to scale")
    expected = steps_ref * (temp_c + KELVIN_OFFSET) / (temp_ref_c + KELVIN_OFFSET)
    return float(np.max(np.abs(np.diff(values) / expected - 1)) * 100)


# SETTLING
def settle_time(t, v, final, tol=0.01, t_start=0.0):
    """Time from t_start until v stays within tol*|final| of final."""
    t, v = _pair("t", t, "v", v, 2)
    final = _scalar("final", final)
    tol = _scalar("tol", tol)
    t_start = _scalar("t_start", t_start)
    if final == 0:
        raise MeasurementError("final must be non-zero for a relative band")
    if tol <= 0:
        raise MeasurementError(f"tol must be positive, got {tol}")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("t is not strictly increasing")
    if not t[0] <= t_start <= t[-1]:
        raise MeasurementError(f"t_start {t_start} outside record [{t[0]}, {t[-1]}]")

    band = tol * abs(final)
    first = int(np.searchsorted(t, t_start, side="left"))
    outside = np.flatnonzero(np.abs(v[first:] - final) > band) + first
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == v.size - 1:
        raise MeasurementError(f"never settled: last sample {v[-1]!r} outside {final!r} +/- {band!r}")

    # band entry
    edge = final + math.copysign(band, v[last] - final)
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(crossing - t_start)


# NORMAL-STATE WINDOW
def ptat_expected(temp_c, ratio=24):
    """Ideal PTAT voltage (k T / q) ln(ratio) at temp_c."""
    temps = np.asarray(temp_c, dtype=float)
    ratio = _scalar("ratio", ratio)
    if ratio <= 1:
        raise MeasurementError(f"ratio must exceed 1, got {ratio}")
    if not np.all(np.isfinite(temps)):
        raise MeasurementError("temp_c: contains NaN or inf")
    if np.any(temps <= -KELVIN_OFFSET):
        raise MeasurementError("temp_c: at or below absolute zero")
    expected = K_OVER_Q * (temps + KELVIN_OFFSET) * math.log(ratio)
    return float(expected) if expected.ndim == 0 else expected


# dv_max only catches a railed loop: 10 mV is beyond 6 sigma of the offset;
# the PTAT voltage and the supply current tell the false states apart
def window_faults(temp_c, ptat_v, dv_ba, idd_a, idd_nominal_a, ratio=24, ptat_tol=0.15, dv_max=10e-3):
    """Faults of each point against the normal-state window."""
    ratio = _scalar("ratio", ratio)
    idd_nominal_a = _scalar("idd_nominal_a", idd_nominal_a)
    ptat_tol = _scalar("ptat_tol", ptat_tol)
    dv_max = _scalar("dv_max", dv_max)
    if ratio <= 1:
        raise MeasurementError(f"ratio must exceed 1, got {ratio}")
    if idd_nominal_a <= 0:
        raise MeasurementError(f"idd_nominal_a must be positive, got {idd_nominal_a}")
    if not 0 < ptat_tol < 1:
        raise MeasurementError(f"ptat_tol must lie in (0, 1), got {ptat_tol}")
    if dv_max <= 0:
        raise MeasurementError(f"dv_max must be positive, got {dv_max}")
    try:
        points = [np.asarray(values, dtype=float) for values in (temp_c, ptat_v, dv_ba, idd_a)]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"point values are not numeric: {error}") from None
    try:
        arrays = np.broadcast_arrays(*points)
    except ValueError as error:
        raise MeasurementError(f"point arrays do not broadcast: {error}") from None
    temps, ptats, dvs, idds = (array.ravel() for array in arrays)
    if temps.size == 0:
        raise MeasurementError("no points to check")

    idd_limit = 2 * idd_nominal_a
    faults = []
    for temp, ptat, dv, idd in zip(temps, ptats, dvs, idds):
        label = f"T={temp:g} C"
        # NaN fails every comparison below
        if math.isfinite(temp) and temp > -KELVIN_OFFSET:
            expected = ptat_expected(temp, ratio)
        else:
            faults.append(f"{label}: temperature not usable")
            expected = math.nan
        if not abs(ptat - expected) <= ptat_tol * expected:
            faults.append(
                f"{label}: PTAT voltage {ptat * 1e3:.4g} mV outside "
                f"{expected * 1e3:.4g} mV +/- {ptat_tol * 100:g}%"
            )
        if not abs(dv) < dv_max:
            faults.append(
                f"{label}: |V(B)-V(A)| {abs(dv) * 1e3:.4g} mV not below {dv_max * 1e3:g} mV"
            )
        # magnitude, either sign convention
        if not abs(idd) < idd_limit:
            faults.append(
                f"{label}: supply current {abs(idd) * 1e6:.4g} uA not below "
                f"2 x {idd_nominal_a * 1e6:.4g} uA"
            )
    return faults


def check_window(temp_c, ptat_v, dv_ba, idd_a, idd_nominal_a, ratio=24, ptat_tol=0.15, dv_max=10e-3):
    """Raise WindowError listing every window fault."""
    faults = window_faults(temp_c, ptat_v, dv_ba, idd_a, idd_nominal_a, ratio, ptat_tol, dv_max)
    if faults:
        raise WindowError(faults)


# LOOP GAIN
def loop_gain_tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two runs of Tian's probe, Middlebrook's double injection.

    The probe's voltage source points from the driver to the load node, whose voltage is v;
    i is the current through that source; the current source injects into the load node.
    """
    arrays = [np.asarray(a, dtype=complex) for a in (v_voltage, i_voltage, v_current, i_current)]
    size = arrays[0].size
    if size < 2 or any(a.ndim != 1 or a.size != size for a in arrays):
        raise MeasurementError("loop gain: four equal complex sweeps of at least 2 points needed")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("loop gain: NaN or inf in the probe data")
    v1, _, _, i2 = arrays
    if np.any(v1 == 0) or np.any(i2 == -1):
        raise MeasurementError("loop gain: probe data make a ratio undefined")
    t_voltage = -(v1 + 1) / v1
    t_current = -i2 / (1 + i2)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def loop_margins(freq, gain):
    """Phase margin (deg), crossover (Hz) and gain margin (dB, None if phase never reaches -180)."""
    freq = _vector("freq", freq, 3)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise MeasurementError("loop margins: gain must match freq and be finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("loop margins: frequencies must be positive and increasing")
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise MeasurementError(f"loop margins: no negative feedback with gain above 1 at {freq[0]:g} Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(freq)

    down = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if down.size == 0:
        raise MeasurementError("loop margins: the gain never falls through 0 dB")
    margins = []
    for k in down:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))))
    phase_margin, crossover = min(margins)

    gain_margin = None
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if below.size:
        k = below[0]
        share = (phase[k] + 180) / (phase[k] - phase[k + 1])
        gain_margin = -(magnitude[k] + share * (magnitude[k + 1] - magnitude[k]))
    return phase_margin, crossover, gain_margin


# MISMATCH BUDGET
def budget(base, moved, steps, sigmas):
    """Each source's share of the untrimmed spread.

    base: output with nothing moved; moved[source]: output with that source moved by
    steps[source]; sigmas[source]: the source's sigma in the same unit as its step.
    Returns ({source: (sensitivity per unit step, sigma share)}, root sum of squares).
    """
    base = _scalar("base", base)
    shares = {}
    for source, value in moved.items():
        if source not in steps or source not in sigmas:
            raise MeasurementError(f"budget: no step or sigma for {source}")
        step = _scalar(f"step of {source}", steps[source])
        if step == 0:
            raise MeasurementError(f"budget: zero step for {source}")
        sensitivity = (_scalar(f"output with {source} moved", value) - base) / step
        shares[source] = (sensitivity, abs(sensitivity) * _scalar(f"sigma of {source}", sigmas[source]))
    if not shares:
        raise MeasurementError("budget: no source")
    total = float(np.sqrt(sum(share ** 2 for _, share in shares.values())))
    return shares, total


# NOISE
K_BOLTZMANN = 1.380649e-23


def thermal_noise_ratio(density_v, resistance_ohm, temp_c):
    """A resistor's noise density over sqrt(4kTR): 1 for a resistor that makes its thermal noise."""
    density = _scalar("noise density", density_v)
    resistance = _scalar("resistance", resistance_ohm)
    temp_c = _scalar("temperature", temp_c)
    if density < 0 or resistance <= 0 or temp_c <= -273.15:
        raise MeasurementError(f"noise ratio: density {density:g}, resistance {resistance:g}, temperature {temp_c:g}")
    return density / np.sqrt(4 * K_BOLTZMANN * (temp_c + 273.15) * resistance)


# DRIFT AFTER TRIM, SOURCE BY SOURCE
def continuous_trim(temps_c, v_a, v_b, target, t_trim=27.0):
    """VREF(T) trimmed to target at t_trim between two neighbouring codes' sweeps.

    The code's effect is taken as linear between code a and code b (one step), and beyond
    them by a few steps, so a trim lands on target exactly: (fraction of a step from a, VREF(T)).
    """
    temps, v_a = _pair("temps_c", temps_c, "v_a", v_a, 3)
    _, v_b = _pair("temps_c", temps_c, "v_b", v_b, 3)
    target = _scalar("target", target)
    t_trim = _scalar("t_trim", t_trim)
    at = np.flatnonzero(np.abs(temps - t_trim) <= 1e-6)
    if at.size != 1:
        raise MeasurementError(f"continuous trim: {t_trim} C not once in {temps.tolist()}")
    step = v_b[at[0]] - v_a[at[0]]
    if step == 0:
        raise MeasurementError("continuous trim: the two codes give the same VREF")
    fraction = (target - v_a[at[0]]) / step
    return float(fraction), v_a + fraction * (v_b - v_a)


def end_slope_ppm_per_c(temps_c, dv, v_ref, t_lo=-40.0, t_hi=125.0):
    """Signed slope of a difference curve from t_lo to t_hi, in ppm/C of v_ref."""
    temps, dv = _pair("temps_c", temps_c, "dv", dv, 2)
    v_ref = _scalar("v_ref", v_ref)
    if v_ref <= 0:
        raise MeasurementError(f"v_ref must be positive, got {v_ref}")
    ends = []
    for end in (t_lo, t_hi):
        at = np.flatnonzero(np.abs(temps - end) <= 1e-6)
        if at.size != 1:
            raise MeasurementError(f"end slope: {end} C not once in {temps.tolist()}")
        ends.append(dv[at[0]])
    return float((ends[1] - ends[0]) / (v_ref * (t_hi - t_lo)) * 1e6)


def drift_population(temps_c, base, deltas, step=None, fraction=0.0, shifts=None, draws=20000, seed=1,
                     t_trim=27.0, t_lo=-40.0, t_hi=125.0):
    """Box drift of a population built by superposition of one-sigma curves.

    base: VREF(T) of the nominal die after its trim; deltas[source]: VREF(T) after trim with
    that source moved by one sigma, less base. Each draw moves every source by a normal
    number of sigmas. With step (one code's VREF(T)), fraction (the nominal die's trim in
    steps from code a) and shifts[source] (each source's trim in steps, less the nominal
    die's), each draw sits at its nearest whole code, as a code sweep trims.
    Returns the drifts of all draws (ppm/C).
    """
    temps, base = _pair("temps_c", temps_c, "base", base, 3)
    if not deltas:
        raise MeasurementError("drift population: no source")
    names = sorted(deltas)
    curves = np.array([_pair("temps_c", temps, f"delta of {name}", deltas[name], 3)[1] for name in names])
    draws = int(draws)
    if draws < 2:
        raise MeasurementError("drift population: two draws or more")
    at = np.flatnonzero(np.abs(temps - t_trim) <= 1e-6)
    if at.size != 1:
        raise MeasurementError(f"drift population: {t_trim} C not once in {temps.tolist()}")
    z = np.random.default_rng(seed).standard_normal((draws, len(names)))
    population = base + z @ curves
    if step is not None:
        _, step = _pair("temps_c", temps, "step", step, 3)
        if shifts is None or sorted(shifts) != names:
            raise MeasurementError("drift population: a trim shift for each source")
        trims = _scalar("fraction", fraction) + z @ np.array([_scalar(f"shift of {n}", shifts[n]) for n in names])
        population = population + np.outer(np.round(trims) - trims, step)
    keep = (temps >= t_lo - 1e-6) & (temps <= t_hi + 1e-6)
    for end in (t_lo, t_hi):
        if not np.any(np.abs(temps - end) <= 1e-6):
            raise MeasurementError(f"drift population: end point {end} C missing")
    spread = population[:, keep].max(axis=1) - population[:, keep].min(axis=1)
    return spread / (population[:, at[0]] * (t_hi - t_lo)) * 1e6
