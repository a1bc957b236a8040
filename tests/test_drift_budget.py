import numpy as np
import pytest

from loubri.measure import MeasurementError, continuous_trim, drift_population, end_slope_ppm_per_c

TEMPS = np.union1d(np.arange(-40.0, 126.0, 5.0), [27.0])


# CONTINUOUS TRIM
def test_continuous_trim_known_answer():
    # code a 1 mV high at 27 C, code b 2 mV below a: a third of a step
    v_a = 0.751 + 1e-5 * (TEMPS - 27)
    v_b = v_a - 2e-3 * (TEMPS + 273.15) / 300.15
    fraction, trimmed = continuous_trim(TEMPS, v_a, v_b, 0.75)
    assert fraction == pytest.approx(0.5)
    assert trimmed[TEMPS == 27][0] == pytest.approx(0.75, abs=1e-12)
    assert trimmed[0] == pytest.approx(v_a[0] - 1e-3 * (233.15 / 300.15))


def test_continuous_trim_beyond_the_codes():
    # target above both codes: a negative fraction, not a clip
    v_a = np.full(TEMPS.size, 0.7490)
    v_b = np.full(TEMPS.size, 0.7480)
    fraction, trimmed = continuous_trim(TEMPS, v_a, v_b, 0.75)
    assert fraction == pytest.approx(-1.0)
    assert np.allclose(trimmed, 0.75)


@pytest.mark.parametrize(
    "temps, v_a, v_b",
    [
        (TEMPS[TEMPS != 27], np.ones(TEMPS.size - 1), np.zeros(TEMPS.size - 1)),
        (TEMPS, np.ones(TEMPS.size), np.ones(TEMPS.size)),
        (TEMPS, np.ones(TEMPS.size), np.ones(TEMPS.size - 1)),
        (TEMPS, np.where(TEMPS == 0, np.nan, 1.0), np.zeros(TEMPS.size)),
    ],
)
def test_continuous_trim_garbled_fail(temps, v_a, v_b):
    with pytest.raises(MeasurementError):
        continuous_trim(temps, v_a, v_b, 0.75)


# END SLOPE
@pytest.mark.parametrize("sign", [1, -1])
def test_end_slope_known_answer_and_sign(sign):
    dv = sign * 0.75 * 10e-6 * (TEMPS - 27)
    assert end_slope_ppm_per_c(TEMPS, dv, 0.75) == pytest.approx(sign * 10.0)


def test_end_slope_missing_end_fails():
    with pytest.raises(MeasurementError):
        end_slope_ppm_per_c(TEMPS[1:], np.zeros(TEMPS.size - 1), 0.75)


# POPULATION
def test_population_folded_normal():
    # one source leaving 10 ppm/C a sigma on a flat die: |z| * 10, mean + 3 sigma = 26.1
    base = np.full(TEMPS.size, 0.75)
    delta = 0.75 * 10e-6 * (TEMPS - 27)
    drifts = drift_population(TEMPS, base, {"only": delta}, draws=40000)
    assert drifts.mean() + 3 * drifts.std() == pytest.approx(10 * (np.sqrt(2 / np.pi) + 3 * np.sqrt(1 - 2 / np.pi)), rel=0.02)
    assert np.median(drifts) == pytest.approx(10 * 0.6745, rel=0.03)


def test_population_nearest_code_adds_steps():
    # a die half a step off lands a half step away at its code: 0.5 * 20 ppm/C of step slope
    base = np.full(TEMPS.size, 0.75)
    step = 0.75 * 20e-6 * (TEMPS - 27)
    tiny = {"only": np.zeros(TEMPS.size)}
    drifts = drift_population(TEMPS, base, tiny, step=step, fraction=0.5, shifts={"only": 0.0}, draws=10)
    assert np.allclose(drifts, 10.0)


@pytest.mark.parametrize(
    "deltas, kwargs",
    [
        ({}, {}),
        ({"a": np.zeros(TEMPS.size - 1)}, {}),
        ({"a": np.zeros(TEMPS.size)}, {"step": np.zeros(TEMPS.size), "shifts": {}}),
        ({"a": np.full(TEMPS.size, np.nan)}, {}),
    ],
)
def test_population_garbled_fail(deltas, kwargs):
    with pytest.raises(MeasurementError):
        drift_population(TEMPS, np.full(TEMPS.size, 0.75), deltas, **kwargs)
