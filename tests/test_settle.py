import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from loubri.measure import MeasurementError, ptat_expected
from loubri.ngspice import SimulationError

SPEC = importlib.util.spec_from_file_location("settle", Path(__file__).resolve().parent.parent / "benches" / "settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

TAU = 4e-6
STEP = 0.05e-6


def charging(t_on, t_end=150e-6, final=0.75):
    """VREF at zero until t_on, then an RC charge to final."""
    t = np.arange(STEP, t_end, STEP)
    v = np.where(t < t_on, 0.0, final * (1 - np.exp(-(t - t_on) / TAU)))
    return t, v


# SETTLING
def test_settle_rc_charge():
    t, v = charging(10e-6)
    # 1% band: the delay plus tau ln 100
    assert settle.settle(t, v, 0.0, 130e-6) == pytest.approx(10e-6 + TAU * math.log(100), rel=1e-3)


def test_settle_counts_from_release():
    t, v = charging(40e-6)
    assert settle.settle(t, v, 40e-6, 130e-6) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_falling_edge():
    # from above: the band is entered at its upper edge
    t = np.arange(STEP, 150e-6, STEP)
    v = 0.75 + 0.5 * np.exp(-t / TAU)
    assert settle.settle(t, v, 0.0, 130e-6) == pytest.approx(TAU * math.log(0.5 / 0.0075), rel=1e-3)


def test_settle_after_overshoot():
    t = np.arange(STEP, 150e-6, STEP)
    # overshoot to 1.0 V, back into the band at about 30 us
    v = np.where(t < 20e-6, t / 20e-6 * 1.0, 0.75 + 0.25 * np.exp(-(t - 20e-6) / 2.5e-6))
    expected = 20e-6 + 2.5e-6 * math.log(0.25 / 0.0075)
    assert settle.settle(t, v, 0.0, 130e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("t_start, settled_from", [(0.0, 250e-6), (140e-6, 100e-6)])
def test_settle_bad_window_fails(t_start, settled_from):
    t, v = charging(10e-6)
    with pytest.raises(MeasurementError):
        settle.settle(t, v, t_start, settled_from)


def test_settle_never_settled_fails():
    t = np.arange(STEP, 100e-6, 0.1e-6)
    v = 0.75 + 0.05 * np.sin(2 * math.pi * t / 7e-6)
    with pytest.raises(MeasurementError):
        settle.settle(t, v, 0.0, 10e-6)


def test_settle_nan_fails():
    t, v = charging(10e-6)
    v[100] = math.nan
    with pytest.raises(MeasurementError):
        settle.settle(t, v, 0.0, 130e-6)


# PEAKS
def test_peak_of_overshoot():
    t = np.linspace(0.0, 100e-6, 1001)
    v = 0.75 * (1 - np.exp(-t / TAU)) + 0.08 * np.exp(-(((t - 30e-6) / 3e-6) ** 2))
    assert settle.peak(t, v, 0.0) == pytest.approx(0.75 * (1 - math.exp(-7.5)) + 0.08, abs=1e-4)


def test_peak_from_start():
    t = np.linspace(0.0, 100e-6, 1001)
    v = np.where(t < 40e-6, 1.2, 0.75)
    assert settle.peak(t, v, 40e-6) == 0.75
    assert settle.peak(t, v, 0.0) == 1.2


def test_peak_after_record_fails():
    with pytest.raises(MeasurementError):
        settle.peak([0.0, 1e-6], [0.1, 0.2], 2e-6)


def test_peak_ratio():
    t = np.linspace(0.0, 100e-6, 1001)
    # twice the settled drop at 20 us
    drop = np.where(t < 20e-6, 0.36 * t / 10e-6, 0.36 + 0.36 * np.exp(-(t - 20e-6) / 3e-6))
    assert settle.peak_ratio(t, drop, 80e-6) == pytest.approx(2.0, rel=1e-6)


def test_peak_ratio_needs_positive_final():
    t = np.linspace(0.0, 100e-6, 101)
    with pytest.raises(MeasurementError):
        settle.peak_ratio(t, np.zeros(t.size), 80e-6)


# INSTANTS
def test_value_at_interpolates():
    assert settle.value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)


@pytest.mark.parametrize("instant", [-0.1, 2.1])
def test_value_at_outside_fails(instant):
    with pytest.raises(MeasurementError):
        settle.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], instant)


def hold(t, t_rel):
    return np.where(t < t_rel, 1.0, np.where(t > t_rel + 0.1e-6, 0.0, 1.0 - (t - t_rel) / 0.1e-6))


def test_release_time():
    t = np.arange(0.0, 100e-6, 0.05e-6)
    assert settle.release_time(t, hold(t, 40e-6)) == pytest.approx(40.05e-6, abs=1e-9)


def test_release_rising_edge_fails():
    # a hold that comes on instead of going off
    t = np.arange(0.0, 100e-6, 0.05e-6)
    with pytest.raises(MeasurementError):
        settle.release_time(t, 1.0 - hold(t, 40e-6))


def test_release_never_fails():
    t = np.arange(0.0, 100e-6, 0.05e-6)
    with pytest.raises(MeasurementError):
        settle.release_time(t, np.ones(t.size))


# TRIM LINES
def lines(code, vdd=1.8):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


@pytest.mark.parametrize("code", [0, 1, 31, 32, 63])
def test_decode_code(code):
    assert settle.decode_code(lines(code), 1.8) == code


def test_decode_code_bit_order():
    # bit 0 first: a swapped order reads 1 as 32
    assert settle.decode_code([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert settle.decode_code([0, 0, 0, 0, 0, 1.8], 1.8) == 32


def test_decode_code_floating_line_fails():
    levels = lines(31)
    levels[2] = 0.9
    with pytest.raises(MeasurementError):
        settle.decode_code(levels, 1.8)


def test_decode_code_short_fails():
    with pytest.raises(MeasurementError):
        settle.decode_code(lines(31)[:5], 1.8)


# WORST
def test_worst_either_order():
    assert settle.worst({"settle_code0_us": 31.0, "settle_code63_us": 44.0}) == ("settle_code63_us", 44.0)
    assert settle.worst({"settle_code63_us": 44.0, "settle_code0_us": 31.0}) == ("settle_code63_us", 44.0)


def test_worst_empty_fails():
    with pytest.raises(MeasurementError):
        settle.worst({})


def test_worst_nan_fails():
    with pytest.raises(MeasurementError):
        settle.worst({"a": 1.0, "b": math.nan})


# RECORDS
def wrdata(path, t, *columns):
    rows = [" ".join(f"{t[i]:.10e} {c[i]:.10e}" for c in columns) for i in range(len(t))]
    path.write_text("\n".join(rows) + "\n")


def normal_window(folder, name, t, temp=27.0):
    n = t.size
    wrdata(folder / f"{name}.txt", t, np.full(n, ptat_expected(temp)), np.full(n, 1e-4), np.full(n, 20e-6))


def startup_records(folder, code, t_on, bias_peak=1.5):
    t, v = charging(t_on)
    n = t.size
    wrdata(folder / f"vref_{code}.txt", t, v)
    normal_window(folder, f"window_{code}", t)
    # MBIAS drop: bias_peak times its settled 0.36 V at t_on
    drop = 0.36 * (1 + (bias_peak - 1) * np.exp(-(((t - t_on) / 2e-6) ** 2)))
    wrdata(folder / f"supply_{code}.txt", t, 20e-6 + 20e-6 * (drop - 0.36), drop)
    wrdata(folder / f"pins_{code}.txt", t, *[np.full(n, level) for level in lines(code)], np.full(n, 1.8))
    buffer_record(folder, f"vrefbuf_{code}", t, t_on + BUF_LAG, t_on + RELEASE_AFTER)


# VREFBUF follows VREF this much later; the timer releases this long after VREF starts
BUF_LAG = 1e-6
RELEASE_AFTER = 40e-6


def buffer_record(folder, name, t, t_on, release, t_hold=0.0):
    """VREFBUF charging with TAU from t_on, HOLD on the supply from t_hold to the release."""
    vdd = 1.8 * np.clip(t / 10e-6, 0.0, 1.0)
    vrefbuf = np.where(t < t_on, 0.0, 0.75 * (1 - np.exp(-(t - t_on) / TAU)))
    hold = np.where((t >= t_hold) & (t < release), vdd, 0.0)
    wrdata(folder / f"{name}.txt", t, vrefbuf, hold, vdd)


@pytest.fixture
def run_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# STARTUP
@pytest.mark.parametrize("order", [(0, 63), (63, 0)])
def test_startup_worst_code(run_env, capsys, order):
    startup_records(run_env, 0, 6e-6, bias_peak=1.4)
    startup_records(run_env, 63, 12e-6, bias_peak=2.1)
    settle.main(["startup", "--codes", *map(str, order)])
    found = figures(capsys.readouterr().out)
    assert found["settle_code0_us"] == pytest.approx((6e-6 + TAU * math.log(100)) * 1e6, rel=1e-3)
    assert found["settle_us"] == pytest.approx((12e-6 + TAU * math.log(100)) * 1e6, rel=1e-3)
    assert found["vref_peak_v"] == pytest.approx(0.75, rel=1e-3)
    assert found["mbias_peak_ratio"] == pytest.approx(2.1, rel=1e-3)
    assert found["idd_peak_ua"] == pytest.approx(20 + 20 * 0.36 * 1.1, rel=1e-3)
    # VREFBUF: the worst code's settling, the timer's release and its margin over VREF's settling
    assert found["settle_buf_us"] == pytest.approx((12e-6 + BUF_LAG + TAU * math.log(100)) * 1e6, rel=1e-3)
    assert found["release_code0_us"] == pytest.approx((6e-6 + RELEASE_AFTER) * 1e6, rel=1e-3)
    assert found["release_margin_us"] == pytest.approx((RELEASE_AFTER - TAU * math.log(100)) * 1e6, rel=1e-3)


def test_startup_release_before_vref_settles_shows_negative_margin(run_env, capsys):
    startup_records(run_env, 31, 10e-6)
    t, _ = settle.read(run_env, "vref_31", ["vref"])
    buffer_record(run_env, "vrefbuf_31", t, 10e-6 + BUF_LAG, 12e-6)
    settle.main(["startup", "--codes", "31"])
    # the release is read between two samples, 0.05 us apart
    assert figures(capsys.readouterr().out)["release_margin_us"] == pytest.approx((2e-6 - TAU * math.log(100)) * 1e6, abs=0.06)


def test_hold_release_known_answer():
    t = np.linspace(0, 100e-6, 1001)
    vdd = np.full(t.size, 1.8)
    hold = np.where(t < 50.05e-6, 1.8, 0.0)
    assert settle.hold_release(t, hold, vdd) == pytest.approx(50.05e-6, abs=0.1e-6)


@pytest.mark.parametrize("bounce", [True, False])
def test_hold_release_not_one_release_fails(bounce):
    t = np.linspace(0, 100e-6, 1001)
    vdd = np.full(t.size, 1.8)
    # two falls, or a fall then a rise again
    hold = np.where((t < 30e-6) | ((t > 60e-6) & (t < 80e-6) if bounce else (t > 60e-6)), 1.8, 0.0)
    with pytest.raises(MeasurementError):
        settle.hold_release(t, hold, vdd)


def test_fine_settle_known_answer():
    t = np.linspace(0, 200e-6, 20001)
    v = 0.75 + 0.75e-3 * np.exp(-t / 10e-6)
    # 0.1% to 0.01%: ln(10) time constants
    assert settle.settle(t, v, 0.0, 180e-6, tol=settle.FINE_TOL) == pytest.approx(10e-6 * math.log(10), rel=2e-3)


def test_startup_supply_peak_skips_first_microsecond(run_env, capsys):
    startup_records(run_env, 31, 10e-6)
    t, drop = settle.read(run_env, "supply_31", ["idd", "bias"])
    idd = drop["idd"].copy()
    # ringing of the first steps, then a real 45 uA peak at 10 us
    idd[t < 0.5e-6] = 80e-6
    idd[np.argmin(np.abs(t - 10e-6))] = 45e-6
    wrdata(run_env / "supply_31.txt", t, idd, drop["bias"])
    settle.main(["startup", "--codes", "31"])
    assert figures(capsys.readouterr().out)["idd_peak_ua"] == pytest.approx(45.0, rel=1e-6)


def test_startup_wrong_code_fails(run_env):
    startup_records(run_env, 31, 10e-6)
    t, _ = charging(10e-6)
    wrdata(run_env / "pins_31.txt", t, *[np.full(t.size, level) for level in lines(63)], np.full(t.size, 1.8))
    with pytest.raises(MeasurementError):
        settle.main(["startup", "--codes", "31"])


def test_startup_window_outside_fails(run_env):
    startup_records(run_env, 31, 10e-6)
    t, _ = charging(10e-6)
    # PTAT voltage of a GATE-low state
    wrdata(run_env / "window_31.txt", t, np.full(t.size, 0.18), np.full(t.size, 1e-4), np.full(t.size, 20e-6))
    with pytest.raises(SystemExit):
        settle.main(["startup", "--codes", "31"])


def test_startup_missing_record_fails(run_env):
    startup_records(run_env, 31, 10e-6)
    (run_env / "supply_31.txt").unlink()
    with pytest.raises(SimulationError):
        settle.main(["startup", "--codes", "31"])


def test_startup_garbled_record_fails(run_env):
    startup_records(run_env, 31, 10e-6)
    (run_env / "vref_31.txt").write_text("0 0.1\n1e-6 garbage\n")
    with pytest.raises(SimulationError):
        settle.main(["startup", "--codes", "31"])


def test_no_bench_fails(run_env):
    with pytest.raises(SystemExit):
        settle.main([])


# FALSE STATES
def falsestate_records(folder, case, t_escape, t_rel=40e-6, held_ptat=0.002, t_end=140e-6):
    t = np.arange(STEP, t_end, STEP)
    en = hold(t, t_rel)
    # from 0.2 V, into the 1% band TAU ln(0.55 / 0.0075) after it starts
    start = t_rel + 0.05e-6 + t_escape - TAU * math.log(0.55 / 0.0075)
    v = np.where(t < start, 0.2, 0.75 + (0.2 - 0.75) * np.exp(-(t - start) / TAU))
    wrdata(folder / f"vref_{case}.txt", t, v)
    normal = t > start
    ptat = np.where(normal, ptat_expected(27.0), held_ptat)
    idd = np.where(normal, 22e-6, 9e-6)
    wrdata(folder / f"window_{case}.txt", t, ptat, np.full(t.size, 1e-4), idd)
    wrdata(folder / f"held_{case}.txt", t, np.where(normal, 0.687, 0.47), ptat, idd, en)
    # left alone, the state holds
    t = np.arange(STEP, t_rel + 55e-6, STEP)
    wrdata(folder / f"nostart_{case}.txt", t, np.full(t.size, 0.47), np.full(t.size, held_ptat), np.full(t.size, 9e-6), hold(t, t_rel))


@pytest.mark.parametrize("order", [("1", "2"), ("2", "1")])
def test_falsestate_worst_escape(run_env, capsys, order):
    falsestate_records(run_env, 1, 22e-6)
    falsestate_records(run_env, 2, 36e-6)
    settle.main(["falsestate", "--cases", *order])
    found = figures(capsys.readouterr().out)
    assert found["escape_resistor_us"] == pytest.approx(22.0, rel=2e-3)
    assert found["escape_gatelow_us"] == pytest.approx(36.0, rel=2e-3)
    assert found["escape_us"] == pytest.approx(36.0, rel=2e-3)
    assert found["resistor_held_ptat_mv"] == pytest.approx(2.0, rel=1e-6)
    assert found["resistor_nostart_vb_mv"] == pytest.approx(470.0, rel=1e-6)
    assert found["resistor_nostart_idd_ua"] == pytest.approx(9.0, rel=1e-6)


def test_falsestate_normal_before_release_fails(run_env):
    # a hold that made no false state would give a fast, meaningless escape
    falsestate_records(run_env, 1, 22e-6, held_ptat=ptat_expected(27.0))
    t, _ = charging(0.0, t_end=140e-6)
    normal_window(run_env, "window_1", t)
    with pytest.raises(MeasurementError):
        settle.main(["falsestate", "--cases", "1"])


def test_falsestate_short_nostart_record_fails(run_env):
    falsestate_records(run_env, 1, 22e-6)
    t = np.arange(STEP, 80e-6, STEP)
    wrdata(run_env / "nostart_1.txt", t, np.full(t.size, 0.47), np.full(t.size, 0.002), np.full(t.size, 9e-6), hold(t, 40e-6))
    with pytest.raises(MeasurementError):
        settle.main(["falsestate", "--cases", "1"])


def test_falsestate_garbled_hold_fails(run_env):
    falsestate_records(run_env, 1, 22e-6)
    (run_env / "held_1.txt").write_text("0 0.41 0 1e-4\n")
    with pytest.raises(SimulationError):
        settle.main(["falsestate", "--cases", "1"])


def test_falsestate_unknown_case_fails(run_env):
    with pytest.raises(SystemExit):
        settle.main(["falsestate", "--cases", "4"])


# PULSE EDGES
def pulse(t, rise, fall, high=1.8, edge=0.1e-6):
    up = np.clip((t - rise + edge / 2) / edge, 0.0, 1.0)
    down = np.clip((t - fall + edge / 2) / edge, 0.0, 1.0)
    return high * (up - down)


def test_pulse_edges_known_answer():
    t = np.arange(0.0, 300e-6, 0.05e-6)
    rise, fall = settle.pulse_edges(t, pulse(t, 100.05e-6, 101.05e-6), 0.9)
    assert rise == pytest.approx(100.05e-6, abs=1e-10)
    assert fall == pytest.approx(101.05e-6, abs=1e-10)


@pytest.mark.parametrize(
    "level",
    [
        # high at the start, two pulses, never high, high at the end
        lambda t: 1.8 - pulse(t, 100e-6, 101e-6),
        lambda t: pulse(t, 100e-6, 101e-6) + pulse(t, 150e-6, 151e-6),
        lambda t: np.zeros(t.size),
        lambda t: pulse(t, 100e-6, 400e-6),
    ],
)
def test_pulse_edges_not_one_pulse_fails(level):
    t = np.arange(0.0, 300e-6, 0.05e-6)
    with pytest.raises(MeasurementError):
        settle.pulse_edges(t, level(t), 0.9)


# AVERAGE
def test_average_ramp_uneven_samples():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    # 3 + t: mean over [0.5, 4] is 3 + 2.25
    assert settle.average(t, 3.0 + t, 0.5, 4.0) == pytest.approx(5.25, rel=1e-12)


def test_average_alternating_ringing_cancels():
    t = np.arange(0.0, 200e-6, 0.2e-6)
    ringing = 0.5e-9 + 40e-9 * (-1.0) ** np.arange(t.size)
    assert settle.average(t, ringing, 50e-6, 150e-6) == pytest.approx(0.5e-9, abs=0.05e-9)


@pytest.mark.parametrize("span", [(-1.0, 2.0), (2.0, 11.0), (3.0, 2.0), (1.1, 1.2)])
def test_average_bad_span_fails(span):
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    with pytest.raises(MeasurementError):
        settle.average(t, t, *span)


# POWER-DOWN
PD_STEP = 0.1e-6


def powerdown_records(folder, name, code, rise, fall, t_end, delay, current=0.5e-9, running=True, gate_high=True):
    """One PD case: VREF falls with TAU while PD is high and rises with TAU from fall + delay."""
    t = np.arange(PD_STEP, t_end, PD_STEP)
    n = t.size
    vdd = 1.8 * np.clip(t / 10e-6, 0.0, 1.0)
    if running:
        pin = pulse(t, rise, fall)
        off = np.where(t < rise, 0.75, 0.75 * np.exp(-(t - rise) / TAU))
    else:
        pin = np.where(t < fall - 0.05e-6, vdd, np.clip(1.8 * (fall + 0.05e-6 - t) / 0.1e-6, 0.0, 1.8))
        off = np.zeros(n)
    start = fall + delay
    v_start = float(np.interp(start, t, off))
    vref = np.where(t < start, off, 0.75 + (v_start - 0.75) * np.exp(-(t - start) / TAU))
    held = (t > rise) & (t < fall)
    gate = np.where(held & gate_high, vdd, 0.7)
    idd = np.where(held, current + 1e-6 * np.exp(-(t - rise) / 50e-6), 25e-6)
    wrdata(folder / f"vref_{name}.txt", t, vref)
    normal_window(folder, f"window_{name}", t)
    wrdata(folder / f"pd_{name}.txt", t, pin, gate, vdd, idd)
    wrdata(folder / f"pins_{name}.txt", t, *[np.full(n, level) for level in lines(code)], np.full(n, 1.8))
    # VREFBUF as VREF, HOLD high from PD's rise to the release 40 us after the core restarts
    vrefbuf = np.where(t < start, off, 0.75 + (v_start - 0.75) * np.exp(-(t - start) / TAU))
    release = start + RELEASE_AFTER
    hold_on = (t >= (rise if running else 0.0)) & (t < release)
    wrdata(folder / f"vrefbuf_{name}.txt", t, vrefbuf, np.where(hold_on, vdd, 0.0), vdd)
    # time to the 1% band from PD's fall
    return delay + TAU * math.log((0.75 - v_start) / 0.0075)


def powerdown_set(folder, wake0=20e-6, wake63=30e-6, current0=0.3e-9, current63=0.6e-9):
    expected = {}
    for code, delay, current in ((0, wake0, current0), (63, wake63, current63)):
        expected[code] = powerdown_records(folder, f"wake{code}", code, 100.05e-6, 1100.05e-6, 1250e-6, delay, current)
    expected["pulse"] = powerdown_records(folder, "pulse", 31, 100.05e-6, 101.05e-6, 251e-6, 12e-6)
    expected["ramp"] = powerdown_records(folder, "ramp", 31, 5e-6, 20.05e-6, 170e-6, 15e-6, running=False)
    return expected


@pytest.mark.parametrize("order", [("0", "63"), ("63", "0")])
def test_powerdown_known_answers(run_env, capsys, order):
    expected = powerdown_set(run_env)
    settle.main(["powerdown", "--codes", *order])
    found = figures(capsys.readouterr().out)
    assert found["pd_current_code0_na"] == pytest.approx(0.3, rel=1e-3)
    assert found["pd_current_na"] == pytest.approx(0.6, rel=1e-3)
    assert found["wake_code0_us"] == pytest.approx(expected[0] * 1e6, rel=1e-3)
    assert found["wake_us"] == pytest.approx(expected[63] * 1e6, rel=1e-3)
    assert found["pulse_us"] == pytest.approx(expected["pulse"] * 1e6, rel=1e-3)
    assert found["ramp_wake_us"] == pytest.approx(expected["ramp"] * 1e6, rel=1e-3)
    # the worst of the two codes, and a pulse that left VREF well above zero
    assert expected[63] > expected[0] and expected["pulse"] < 12e-6 + TAU * math.log(100)
    assert found["wake_vref_peak_v"] == pytest.approx(0.75, rel=1e-3)
    # VREFBUF as VREF here; its release 40 us after the core restarts
    assert found["wake_buf_us"] == pytest.approx(expected[63] * 1e6, rel=1e-3)
    assert found["pulse_buf_us"] == pytest.approx(expected["pulse"] * 1e6, rel=1e-3)
    assert found["wake_release_margin_us"] > 0
    assert found["pd_vrefbuf_mv"] < 1


def test_powerdown_pulse_that_never_reached_the_core_fails(run_env):
    powerdown_set(run_env)
    t, data = settle.read(run_env, "vref_pulse", ["vref"])
    wrdata(run_env / "vref_pulse.txt", t, np.full(t.size, 0.75))
    with pytest.raises(MeasurementError):
        settle.main(["powerdown", "--codes", "0"])


def test_powerdown_gate_left_low_fails(run_env):
    powerdown_set(run_env)
    powerdown_records(run_env, "wake0", 0, 100.05e-6, 1100.05e-6, 1250e-6, 20e-6, gate_high=False)
    with pytest.raises(MeasurementError):
        settle.main(["powerdown", "--codes", "0"])


def test_powerdown_short_hold_fails(run_env):
    # the current must come from a settled hold
    powerdown_set(run_env)
    powerdown_records(run_env, "wake0", 0, 100.05e-6, 300.05e-6, 450e-6, 20e-6)
    with pytest.raises(MeasurementError):
        settle.main(["powerdown", "--codes", "0"])


def test_powerdown_not_running_before_pd_fails(run_env):
    powerdown_set(run_env)
    t, _ = settle.read(run_env, "window_pulse", ["ptat", "dba", "idd"])
    # GATE-low PTAT voltage before PD rises, normal after
    ptat = np.where(t < 100e-6, 0.18, ptat_expected(27.0))
    wrdata(run_env / "window_pulse.txt", t, ptat, np.full(t.size, 1e-4), np.full(t.size, 20e-6))
    with pytest.raises(MeasurementError):
        settle.main(["powerdown", "--codes", "0"])


def test_powerdown_ramp_core_on_before_release_fails(run_env):
    powerdown_set(run_env)
    t, _ = settle.read(run_env, "vref_ramp", ["vref"])
    # 0.3 V as PD falls at 20 us: PD did not hold the core off
    wrdata(run_env / "vref_ramp.txt", t, np.where(t < 20.05e-6, 0.3, 0.75 - 0.45 * np.exp(-(t - 20.05e-6) / TAU)))
    with pytest.raises(MeasurementError):
        settle.main(["powerdown", "--codes", "0"])


def test_powerdown_missing_record_fails(run_env):
    powerdown_set(run_env)
    (run_env / "pd_ramp.txt").unlink()
    with pytest.raises(SimulationError):
        settle.main(["powerdown", "--codes", "0"])


def test_powerdown_garbled_record_fails(run_env):
    powerdown_set(run_env)
    (run_env / "pd_wake63.txt").write_text("0 0 0 0.7 0 1.8 0 1e-9\n1e-6 x 1e-6 0.7 1e-6 1.8 1e-6 1e-9\n")
    with pytest.raises(SimulationError):
        settle.main(["powerdown", "--codes", "63"])
