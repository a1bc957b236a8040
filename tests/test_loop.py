import numpy as np
import pytest

from loubri import reference
from loubri.measure import MeasurementError, loop_gain_tian, loop_margins


# PROBE MODEL
def probe_runs(gain, z_out, z_load):
    """Both probe runs on a driver -gain*v with output impedance z_out into z_load."""
    v1 = -1 / (1 + gain + z_out / z_load)
    i1 = v1 / z_load
    v2 = 1 / ((1 + gain) / z_out + 1 / z_load)
    i2 = v2 / z_load - 1
    return v1, i1, v2, i2


def two_pole(freq, dc, p1, p2):
    s = 1j * freq
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_tian_known_divider():
    freq = np.array([1.0, 10.0])
    runs = probe_runs(np.full(2, 100.0), np.full(2, 10e3), np.full(2, 10e3))
    assert np.allclose(loop_gain_tian(*runs), 50.0)


def test_tian_complex_load():
    freq = np.logspace(0, 6, 50)
    z_load = 10e3 / (1 + 1j * freq / 1e3)
    gain = 200.0
    expected = gain * z_load / (z_load + 5e3)
    got = loop_gain_tian(*probe_runs(np.full(50, gain), np.full(50, 5e3 + 0j), z_load))
    assert np.allclose(got, expected, rtol=1e-9)


def test_tian_rejects_garbled():
    with pytest.raises(MeasurementError):
        loop_gain_tian([1, np.nan], [1, 1], [1, 1], [0, 0])
    with pytest.raises(MeasurementError):
        loop_gain_tian([1, 2], [1, 1], [1], [0, 0])


# MARGINS
def expected_margin(dc, p1, p2):
    freq = np.logspace(0, 9, 200001)
    mag = np.abs(two_pole(freq, dc, p1, p2))
    f_c = freq[np.argmin(np.abs(mag - 1))]
    return 180 - np.degrees(np.arctan(f_c / p1) + np.arctan(f_c / p2)), f_c


@pytest.mark.parametrize("p2", [1e5, 1e6])
def test_two_pole_margin(p2):
    freq = np.logspace(0, 8, 801)
    pm, fc, gm = loop_margins(freq, two_pole(freq, 1e3, 1e2, p2))
    pm_ref, fc_ref = expected_margin(1e3, 1e2, p2)
    assert pm == pytest.approx(pm_ref, abs=0.3)
    assert fc == pytest.approx(fc_ref, rel=0.01)
    assert gm is None


def test_margin_not_halved_or_swapped():
    freq = np.logspace(0, 8, 801)
    pm_slow, _, _ = loop_margins(freq, two_pole(freq, 1e3, 1e2, 1e5))
    pm_fast, _, _ = loop_margins(freq, two_pole(freq, 1e3, 1e2, 1e6))
    # about 52 and 84 degrees
    assert 45 < pm_slow < 60 < 75 < pm_fast < 90


def test_three_pole_gain_margin():
    freq = np.logspace(0, 8, 1601)
    s = 1j * freq
    gain = 100 / (1 + s / 1e3) ** 3
    pm, fc, gm = loop_margins(freq, gain)
    # phase -180 where each pole gives 60 degrees: f = 1e3*sqrt(3); |T| = 100/8
    assert gm == pytest.approx(-20 * np.log10(100 / 8), abs=0.1)
    assert pm < 0


def test_worst_of_two_crossings():
    freq = np.logspace(0, 8, 1601)
    s = 1j * freq
    # a bump that crosses 0 dB three times; the later crossing has less margin
    gain = 10 / (1 + s / 1e2) * (1 + s / 1e3) / (1 + s / 3e3) * 50 / (1 + s / 1e5) ** 2 / 40
    pm, fc, _ = loop_margins(freq, gain)
    mag = 20 * np.log10(np.abs(gain))
    crossings = freq[:-1][(mag[:-1] > 0) & (mag[1:] <= 0)]
    phases = [180 + np.degrees(np.angle(np.interp(c, freq, gain))) for c in crossings]
    assert pm == pytest.approx(min(phases), abs=2)


def test_positive_feedback_fails():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(MeasurementError):
        loop_margins(freq, -two_pole(freq, 1e3, 1e2, 1e5))


def test_gain_below_one_fails():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(MeasurementError):
        loop_margins(freq, two_pole(freq, 0.5, 1e2, 1e5))


def test_unsorted_frequency_fails():
    freq = np.logspace(0, 8, 801)[::-1]
    with pytest.raises(MeasurementError):
        loop_margins(freq, two_pole(freq, 1e3, 1e2, 1e5))


# TOP WITH THE PROBE
def test_loop_top_moves_the_amplifier_output():
    top = reference.loop_top()
    assert ".subckt loubri_loop VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF GDRIVE GATE BFB" in top
    assert "XAMP VDD VSS B A GDRIVE IB PD loubri_opamp" in top
    assert "XBUF VDD VSS INB VREFBUF BFB IBUF PD loubri_buffer" in top
    # one GATE leaves the XAMP line, one joins the port list
    assert top.count("GATE") == reference.top_cell().count("GATE")
    assert ".ends loubri_loop" in top and ".include" not in top


@pytest.mark.parametrize(
    "text",
    [
        "",
        ".subckt loubri VDD VSS PD VREF\nXAMP VDD VSS B A OUT IB PD loubri_opamp\n.ends loubri\n",
        ".subckt loubri VDD VSS PD VREF\nXAMP VDD VSS B A GATE IB loubri_opamp\n.ends loubri\n",
        ".subckt loubri VDD VSS PD VREF OUT\nXAMP VDD VSS B A GATE IB PD loubri_opamp\n.ends loubri\n",
        ".subckt loubri VDD VSS PD VREF OUT\nXAMP VDD VSS B A GATE IB PD loubri_opamp\n"
        "XBUF VDD VSS INB X OUT IB PD loubri_buffer\n.ends loubri\n",
        ".subckt loubri VDD VSS VREF\nR1 VREF VSS 1k\n.ends loubri\n",
    ],
)
def test_loop_top_garbled_top_fails(text):
    with pytest.raises(SystemExit):
        reference.loop_top(text)
