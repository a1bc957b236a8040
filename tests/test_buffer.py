import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from loubri import buffer
from loubri.measure import MeasurementError
from loubri.ngspice import SimulationError

SPEC = importlib.util.spec_from_file_location("buffer_post", Path(__file__).resolve().parent.parent / "benches" / "buffer.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

K_BOLTZMANN = 1.380649e-23


# SUPPLY REJECTION
def low_pass(freq, dc, pole):
    return dc / (1 + 1j * freq / pole)


def test_rejection_known_first_order():
    freq = np.logspace(0, 7, 141)
    vout = low_pass(freq, 1e-3, 10e3)
    # 60 dB at DC, 20 dB a decade above the pole: 40 dB at 100 kHz
    assert buffer.rejection_db(freq, vout, 1) == pytest.approx(60, abs=0.01)
    assert buffer.rejection_db(freq, vout, 100e3) == pytest.approx(60 + 10 * math.log10(1 + 100), abs=0.05)


def test_rejection_between_points():
    freq = np.array([1e3, 1e5])
    vout = np.array([1e-2, 1e-4], dtype=complex)
    # log-frequency interpolation of the complex value: halfway in log f
    assert abs(buffer.value_at_frequency(freq, vout, 1e4)) == pytest.approx((1e-2 + 1e-4) / 2)


def test_rejection_outside_sweep_fails():
    freq = np.logspace(0, 4, 9)
    with pytest.raises(MeasurementError):
        buffer.rejection_db(freq, np.full(9, 1e-3, dtype=complex), 100e3)


def test_rejection_zero_output_fails():
    freq = np.logspace(0, 6, 7)
    with pytest.raises(MeasurementError):
        buffer.rejection_db(freq, np.zeros(7, dtype=complex), 1e3)


def test_rejection_unordered_frequencies_fail():
    with pytest.raises(MeasurementError):
        buffer.rejection_db(np.array([1e3, 1.0, 1e5]), np.full(3, 1e-3, dtype=complex), 1e3)


# CROSSINGS
def test_crossing_rising_and_falling():
    t = np.linspace(0, 10e-6, 101)
    v = np.where(t < 5e-6, t / 5e-6, 2 - t / 5e-6)
    assert buffer.crossing(t, v, 0.5, rising=True) == pytest.approx(2.5e-6)
    assert buffer.crossing(t, v, 0.5, rising=False) == pytest.approx(7.5e-6)


def test_crossing_after():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t)
    # the second falling crossing of zero, at 1.5
    assert buffer.crossing(t, v, 0.0, rising=False, after=1.0) == pytest.approx(1.5, abs=1e-9)


def test_crossing_missing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        buffer.crossing(t, np.full(11, 1.8), 0.9, rising=False)


# KICK RECOVERY
def kicked(kicks, depth, tau, step=2e-9, end=50e-6, final=0.75):
    """A settled level, pulled down by depth at each kick and recovering with tau."""
    t = np.arange(0, end, step)
    v = np.full(t.size, final)
    for kick in kicks:
        after = t >= kick
        v[after] = final - depth * np.exp(-(t[after] - kick) / tau)
    return t, v


def test_kick_recovery_known():
    t, v = kicked([20e-6, 30e-6, 40e-6], 7.5e-3, 1e-6)
    times = buffer.kick_recovery(t, v, [20e-6, 30e-6, 40e-6], lead=1e-6, tol=1e-4)
    # 7.5 mV down to 75 uV: tau ln 100; the lead's mean holds the last kick's tail, 0.2%
    assert times == pytest.approx([math.log(100) * 1e-6] * 3, rel=5e-3)


def test_kick_recovery_worst_is_the_slow_one():
    t, v = kicked([20e-6], 7.5e-3, 1e-6)
    slow_t, slow_v = kicked([30e-6], 7.5e-3, 2e-6)
    v = np.where(t >= 30e-6, slow_v, v)
    times = buffer.kick_recovery(t, v, [20e-6, 30e-6], lead=1e-6, tol=1e-4)
    assert times[1] == pytest.approx(2 * times[0], rel=5e-3)
    assert max(times) == times[1]


def test_kick_never_back_fails():
    t, v = kicked([20e-6], 7.5e-3, 1e-3)
    with pytest.raises(MeasurementError):
        buffer.kick_recovery(t, v, [20e-6], lead=1e-6, tol=1e-4)


def test_kick_unordered_fails():
    t, v = kicked([20e-6], 7.5e-3, 1e-6)
    with pytest.raises(MeasurementError):
        buffer.kick_recovery(t, v, [30e-6, 20e-6], lead=1e-6, tol=1e-4)


# NOISE
def test_core_noise_density_known():
    # white floor at high frequency, sqrt(2) of it at the corner
    assert buffer.core_noise_density([1e9])[0] == pytest.approx(0.7e-6, rel=1e-5)
    assert buffer.core_noise_density([buffer.CORE_CORNER_HZ])[0] == pytest.approx(0.7e-6 * math.sqrt(2))


def test_integrate_white_known():
    freq = np.logspace(1, 5, 81)
    density = np.full(freq.size, 100e-9)
    assert buffer.integrate_rms(freq, density, 1e3, 1e5) == pytest.approx(100e-9 * math.sqrt(99e3), rel=1e-9)


def test_integrate_rc_known():
    # kT/C of a first-order RC, the band taken far beyond the pole
    temp = 300.0
    r, c = 16e6, 10e-12
    freq = np.logspace(-1, 9, 2001)
    density = np.sqrt(4 * K_BOLTZMANN * temp * r) / np.sqrt(1 + (2 * np.pi * freq * r * c) ** 2)
    expected = math.sqrt(K_BOLTZMANN * temp / c)
    assert buffer.integrate_rms(freq, density, 0.1, 1e9) == pytest.approx(expected, rel=0.01)


def test_integrate_band_outside_fails():
    freq = np.logspace(1, 5, 41)
    with pytest.raises(MeasurementError):
        buffer.integrate_rms(freq, np.full(41, 1e-9), 1, 1e5)


def test_integrate_swapped_band_fails():
    freq = np.logspace(1, 5, 41)
    with pytest.raises(MeasurementError):
        buffer.integrate_rms(freq, np.full(41, 1e-9), 1e5, 1e3)


def test_integrate_garbled_density_fails():
    freq = np.logspace(1, 5, 3)
    with pytest.raises(MeasurementError):
        buffer.integrate_rms(freq, [1e-9, "x", 1e-9], 10, 1e5)


# POST SCRIPT
def write(folder, name, rows):
    (folder / name).write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def kick_files(folder, slow_tau=1e-6):
    for load, tau in ((10, 1e-6), (100, slow_tau)):
        t, v = kicked(post.KICKS, 7.5e-3, tau)
        write(folder, f"kick_{load}.txt", zip(t, v))


def test_kick_post_known(tmp_path, monkeypatch, capsys):
    kick_files(tmp_path, slow_tau=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.kick()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["kick_10p_us"]) == pytest.approx(math.log(100), rel=1e-3)
    assert float(lines["kick_100p_us"]) == pytest.approx(2 * math.log(100), rel=1e-3)
    assert float(lines["kick_us"]) == pytest.approx(2 * math.log(100), rel=1e-3)


def test_kick_post_missing_file_fails(tmp_path, monkeypatch):
    t, v = kicked(post.KICKS, 7.5e-3, 1e-6)
    write(tmp_path, "kick_10.txt", zip(t, v))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        post.kick()


def test_kick_post_garbled_file_fails(tmp_path, monkeypatch):
    kick_files(tmp_path)
    (tmp_path / "kick_100.txt").write_text("0 0.75\n1e-6 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        post.kick()


def startup_record(release, tau=3e-6, end=300e-6, step=0.05e-6, vdd=1.8):
    """VREFBUF rising with tau after 10 us; HOLD high until release."""
    t = np.arange(step, end, step)
    out = np.where(t < 10e-6, 0.0, 0.75 * (1 - np.exp(-(t - 10e-6) / tau)))
    hold = np.where(t < release, np.minimum(t / 10e-6, 1) * vdd, 0.0)
    vref = out
    supply = np.minimum(t / 10e-6, 1) * vdd
    return t, out, hold, vref, supply


def test_startup_post_known(tmp_path, monkeypatch, capsys):
    for load, release in ((10, 60e-6), (100, 70e-6)):
        t, out, hold, vref, supply = startup_record(release)
        write(tmp_path, f"startup_{load}.txt", zip(t, out, t, hold, t, vref, t, supply))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_10p_us"]) == pytest.approx(10 + 3 * math.log(100), rel=1e-3)
    assert float(lines["release_10p_us"]) == pytest.approx(60, rel=1e-3)
    assert float(lines["release_100p_us"]) == pytest.approx(70, rel=1e-3)


def test_startup_post_dead_output_fails(tmp_path, monkeypatch):
    for load in (10, 100):
        t, out, hold, vref, supply = startup_record(60e-6)
        write(tmp_path, f"startup_{load}.txt", zip(t, out * 0, t, hold, t, vref, t, supply))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post.startup()


def test_startup_post_no_release_fails(tmp_path, monkeypatch):
    for load in (10, 100):
        t, out, hold, vref, supply = startup_record(1.0)
        write(tmp_path, f"startup_{load}.txt", zip(t, out, t, hold, t, vref, t, supply))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        post.startup()
