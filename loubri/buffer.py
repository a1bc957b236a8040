import math

import numpy as np

from loubri import measure
from loubri.measure import MeasurementError


# FREQUENCY RECORDS
def value_at_frequency(freq, values, at_hz):
    """A complex sweep at one frequency inside it, interpolated in log frequency."""
    freq = measure._vector("freq", freq, 2)
    values = np.asarray(values, dtype=complex)
    if values.shape != freq.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("values must match freq and be finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    at_hz = measure._scalar("at_hz", at_hz)
    if not freq[0] * (1 - 1e-9) <= at_hz <= freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"{at_hz:g} Hz outside the sweep [{freq[0]:g}, {freq[-1]:g}]")
    logf = np.log10(freq)
    x = math.log10(at_hz)
    real = np.interp(x, logf, values.real)
    imag = np.interp(x, logf, values.imag)
    return complex(real, imag)


def rejection_db(freq, vout, at_hz):
    """Supply rejection in dB at one frequency, from the output of a 1 V AC supply."""
    value = abs(value_at_frequency(freq, vout, at_hz))
    if value == 0:
        raise MeasurementError(f"zero output at {at_hz:g} Hz: no path measured")
    return -20 * math.log10(value)


# TIME RECORDS
def _record(t, v):
    t, v = measure._pair("t", t, "v", v, 2)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("t is not strictly increasing")
    return t, v


def crossing(t, v, level, rising, after=None):
    """First instant, at or after `after`, where v crosses level in the given direction."""
    t, v = _record(t, v)
    level = measure._scalar("level", level)
    start = t[0] if after is None else measure._scalar("after", after)
    above = v > level
    edges = np.flatnonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))
    edges = edges[t[edges + 1] >= start]
    if edges.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g}")
    k = int(edges[0])
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def kick_recovery(t, v, kicks, lead, tol):
    """Time from each kick until v stays within tol of its value just before the kick.

    kicks: instants of the kicks, increasing; the record must run past the last by more than
    its recovery. lead: the span before a kick whose mean is the settled value. Returns a list.
    """
    t, v = _record(t, v)
    kicks = measure._vector("kicks", kicks, 1)
    lead = measure._scalar("lead", lead)
    if lead <= 0:
        raise MeasurementError(f"lead must be positive, got {lead}")
    if np.any(np.diff(kicks) <= 0):
        raise MeasurementError("kicks are not increasing")
    # each window ends before the next kick, the last with the record
    ends = list(kicks[1:]) + [np.inf]
    times = []
    for kick, end in zip(kicks, ends):
        before = (t >= kick - lead) & (t < kick)
        if not before.any():
            raise MeasurementError(f"no sample in the {lead:g} s before the kick at {kick:g}")
        final = float(np.mean(v[before]))
        window = (t >= kick) & (t < end)
        if window.sum() < 2:
            raise MeasurementError(f"no record after the kick at {kick:g}")
        times.append(measure.settle_time(t[window], v[window], final, tol=tol, t_start=float(t[window][0])) + float(t[window][0]) - kick)
    return times


# NOISE
# the core's output noise, from its noise bench at tt and 27 C: a white floor of 0.7 uV/rtHz
# over a 1/f part that crosses it near 2.1 kHz (10.1 uV/rtHz at 10 Hz, 1.23 at 1 kHz)
CORE_WHITE = 0.7e-6
CORE_CORNER_HZ = 2088.0


def core_noise_density(freq):
    """The core's noise density in V/rtHz, before its Rout and Cout."""
    freq = measure._vector("freq", freq, 1)
    if np.any(freq <= 0):
        raise MeasurementError("frequencies must be positive")
    return CORE_WHITE * np.sqrt(1 + CORE_CORNER_HZ / freq)


def integrate_rms(freq, density, f_lo, f_hi):
    """RMS of a density in V/rtHz from f_lo to f_hi, trapezoids on the power; both ends inside."""
    freq, density = measure._pair("freq", freq, "density", density, 2)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("a density is negative")
    f_lo = measure._scalar("f_lo", f_lo)
    f_hi = measure._scalar("f_hi", f_hi)
    if not f_lo < f_hi:
        raise MeasurementError(f"f_lo {f_lo:g} not below f_hi {f_hi:g}")
    if f_lo < freq[0] * (1 - 1e-9) or f_hi > freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"band [{f_lo:g}, {f_hi:g}] outside the record [{freq[0]:g}, {freq[-1]:g}]")
    grid = np.unique(np.concatenate([[f_lo, f_hi], freq[(freq > f_lo) & (freq < f_hi)]]))
    power = np.interp(np.log10(grid), np.log10(freq), density**2)
    return float(np.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))
