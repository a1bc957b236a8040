import numpy as np
import pytest
from scipy import optimize

from model import fit

TEMPS = [-40.0, 27.0, 125.0]
UNIT = 10.1e3


def current(temps, m, i_r=1e-6):
    t = np.asarray(temps) + fit.KELVIN
    return i_r * (t / fit.T_R) ** m


# ETA AND VG0
def test_eta_vg0_known_answer():
    i = current(TEMPS, 0.8)
    v = fit.vbe(TEMPS, 1.15, 4.4, 0.8, 0.69)
    eta, vg0 = fit.fit_eta_vg0(TEMPS, v, i)
    assert eta == pytest.approx(4.4, abs=1e-6)
    assert vg0 == pytest.approx(1.15, abs=1e-7)


def test_eta_vg0_factor_of_two_shows():
    i = current(TEMPS, 1.0)
    eta, _ = fit.fit_eta_vg0(TEMPS, fit.vbe(TEMPS, 1.15, 8.8, 1.0, 0.69), i)
    assert eta == pytest.approx(8.8, abs=1e-6)
    assert abs(eta - 4.4) > 1


def test_eta_vg0_swapped_temperatures_show():
    i = current(TEMPS, 1.0)
    v = fit.vbe(TEMPS, 1.15, 4.4, 1.0, 0.69)
    # the cold and hot values swapped: a VBE rising with temperature
    try:
        eta, vg0 = fit.fit_eta_vg0(TEMPS, v[::-1], i)
    except fit.FitError:
        return
    assert abs(eta - 4.4) > 1 or abs(vg0 - 1.15) > 0.05


@pytest.mark.parametrize(
    "temps, values, currents",
    [
        ([-40.0, 125.0], [0.8, 0.5], [1e-6, 2e-6]),
        ([-40.0, 50.0, 125.0], [0.8, 0.65, 0.5], [1e-6, 1.3e-6, 2e-6]),
        ([-40.0, 27.0, 125.0], [0.8, float("nan"), 0.5], [1e-6, 1.3e-6, 2e-6]),
        ([-40.0, 27.0, 125.0], [0.8, 0.69], [1e-6, 1.3e-6, 2e-6]),
        ([-40.0, 27.0, 125.0], [0.8, 0.69, 0.5], [1e-6, -1.3e-6, 2e-6]),
    ],
)
def test_eta_vg0_garbled_fails(temps, values, currents):
    with pytest.raises(fit.FitError):
        fit.fit_eta_vg0(temps, values, currents)


def test_current_exponent():
    assert fit.current_exponent(TEMPS, current(TEMPS, 0.84)) == pytest.approx(0.84, abs=1e-9)
    assert fit.current_exponent(TEMPS, current(TEMPS, -0.5)) == pytest.approx(-0.5, abs=1e-9)


# LOADED SOLVE
def block(a1=-3.7, a2=4.375, vbe1r=0.6845, vg0=1.11, eta=5.6):
    """Block results made from chosen parameters, with the currents the core would carry."""
    temps = np.array(TEMPS)
    vt = fit.thermal_voltage(temps)
    n = 24.99
    ptat = vt * np.log(n)
    # Q2 carries PTAT/RP, exactly PTAT: m2 = 1
    vbe2 = fit.vbe(temps, vg0, eta, 1.0, 0.6868)
    units = np.full(3, UNIT)
    # VREF and VBE1 together: Q1's current depends on both, so iterate on m1
    m1 = 0.0
    for _ in range(50):
        vbe1 = fit.vbe(temps, vg0, eta, m1, vbe1r)
        vref = a1 * vbe1 + a2 * vbe2 + fit.weights()[2] * ptat
        _, i1 = fit.branch_currents(units, vref, vbe2, vbe2, vbe1, ptat)
        m1 = fit.current_exponent(temps, i1)
    return temps, vref, vbe1, vbe2, ptat, units


def test_solve_hand_worked():
    temps, vref, vbe1, vbe2, ptat, units = block()
    p = fit.solve(temps, vref, vbe1, vbe2, ptat, units)
    assert p["eta"] == pytest.approx(5.6, abs=1e-6)
    assert p["vg0"] == pytest.approx(1.11, abs=1e-7)
    assert p["m2"] == pytest.approx(1.0, abs=1e-9)
    assert p["n"] == pytest.approx(24.99, rel=1e-9)
    assert p["a1"] == pytest.approx(-3.7, abs=1e-4)
    assert p["a2"] == pytest.approx(4.375, abs=1e-4)
    assert p["vbe1r"] == pytest.approx(0.6845, abs=1e-6)
    # the model gives VREF back at the three temperatures
    assert np.allclose(fit.vref(temps, p), vref, rtol=0, atol=1e-9)


def test_solve_short_or_garbled_fails():
    temps, vref, vbe1, vbe2, ptat, units = block()
    with pytest.raises(fit.FitError):
        fit.solve(temps, vref[:2], vbe1, vbe2, ptat, units)
    with pytest.raises(fit.FitError):
        fit.solve(temps, vref, vbe1, np.array([vbe2[0], np.nan, vbe2[2]]), ptat, units)
    with pytest.raises(fit.FitError):
        fit.solve([-40.0, 30.0, 125.0], vref, vbe1, vbe2, ptat, units)


# CODE
def test_dac_units():
    assert fit.dac_units(0) == 56.0
    assert fit.dac_units(63) == 56.0 + 47.25
    assert fit.dac_units(32) - fit.dac_units(31) == pytest.approx(24.0 - 23.25)
    with pytest.raises(fit.FitError):
        fit.dac_units(64)


def test_code_shift_nominal_and_direction():
    assert fit.code_shift(0.75, -5.25, 27.0, 31) == pytest.approx(0.75, abs=1e-15)
    assert fit.code_shift(0.75, -5.25, 27.0, 0) > 0.75 > fit.code_shift(0.75, -5.25, 27.0, 63)


def test_code_shift_loaded_known_answer():
    # no Rd pull, DAC alone: x = VT*ln(share*V/Vn), V = Vn - 5.25*x, solved by hand-iteration
    vt = float(fit.thermal_voltage(27.0))
    share = fit.dac_units(63) / fit.dac_units(31)
    v = 0.75
    for _ in range(200):
        v = 0.75 - 5.25 * vt * np.log(share * v / 0.75)
    assert fit.code_shift(0.75, -5.25, 27.0, 63) == pytest.approx(v, abs=1e-12)
    # with the Rd pull, against a root search of the same equation
    def gap(x):
        return vt * np.log(1.018 * share * (1 - 5.25 * x / 0.75) - 0.018 - 8.63 * x) - x

    x = optimize.brentq(gap, -0.02, 0.02, xtol=1e-15)
    loaded = fit.code_shift(0.75, -5.25, 27.0, 63, fdac=1.018, hrd=8.63)
    assert loaded == pytest.approx(0.75 - 5.25 * x, abs=1e-12)
    # the pull takes a tenth or more off the step
    assert 0.75 - loaded < 0.9 * (0.75 - v)


P = {"ard": -5.25, "fdac": 1.018, "hrd": 8.63}


def test_pick_both_directions():
    high, values = fit.pick_code(0.7700, 0.75, P)
    low, _ = fit.pick_code(0.7350, 0.75, P)
    assert high > 31 > low
    # the pick is the code nearest the target among the model's values
    assert high == int(np.argmin(np.abs(values - 0.75)))


def test_pick_at_target_is_nominal():
    code, _ = fit.pick_code(0.75, 0.75, P)
    assert code == 31


def test_pick_factor_of_two_in_weight_shows():
    code, _ = fit.pick_code(0.7700, 0.75, P)
    doubled, _ = fit.pick_code(0.7700, 0.75, {**P, "ard": -10.5})
    assert abs(code - doubled) >= 4


def test_pick_beyond_range_takes_the_end():
    assert fit.pick_code(0.90, 0.75, P)[0] == 63
    assert fit.pick_code(0.60, 0.75, P)[0] == 0


@pytest.mark.parametrize("measured", [float("nan"), -0.75, 0.0])
def test_pick_garbled_fails(measured):
    with pytest.raises(fit.FitError):
        fit.pick_code(measured, 0.75, P)


def test_pick_params_from_vref_alone():
    p = fit.pick_params(0.75)
    # Rd = 4 units, I1 = 79.25/48 * 0.75 V / 21 units: 2/(Rd*I1) in 1/V
    assert p["hrd"] == pytest.approx(2 / (4 * 79.25 / 48 * 0.75 / 21), rel=1e-12)
    assert p["ard"] == -5.25 and p["fdac"] == 1.0
    with pytest.raises(fit.FitError):
        fit.pick_params(float("nan"))


# OP-AMP OFFSET
def test_offset_gain_known_answer():
    temps, vref, vbe1, vbe2, ptat, units = block()
    p = fit.solve(temps, vref, vbe1, vbe2, ptat, units)
    # 1 mV at B over A with the budget bench's offset gain of 13.9: VREF 13.9 mV lower
    moved = fit.vref(27.0, p, vos=1e-3, gos=13.9) - fit.vref(27.0, p)
    assert moved == pytest.approx(-13.9e-3, abs=1e-12)
    # at another code the loop's response scales it a little, the sign holds
    assert fit.vref(27.0, p, code=0, vos=1e-3, gos=13.9) < fit.vref(27.0, p, code=0)
