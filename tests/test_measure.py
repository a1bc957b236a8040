import math

import numpy as np
import pytest

from loubri.measure import (
    K_OVER_Q,
    MeasurementError,
    WindowError,
    box_drift_ppm_per_c,
    check_window,
    pick_code,
    ptat_expected,
    settle_time,
    step_ptat_error_pct,
    trim_steps,
    budget,
    thermal_noise_ratio,
    window_faults,
)

PTAT_27 = 0.08220012646552259
IDD_NOMINAL = 22e-6


# BOX DRIFT
def test_box_drift_parabola():
    temps = np.arange(-40.0, 126.0, 1.0)
    values = 0.75 - 1e-6 * (temps - 27.0) ** 2
    # vertex at 27 C, minimum at 125 C: spread 98^2 uV
    assert box_drift_ppm_per_c(temps, values, 0.75) == pytest.approx(77.60808080808, rel=1e-9)


def test_box_drift_extreme_at_either_end():
    temps = [-40.0, 27.0, 125.0]
    cold_high = box_drift_ppm_per_c(temps, [0.753, 0.750, 0.749], 0.75)
    hot_high = box_drift_ppm_per_c(temps, [0.749, 0.750, 0.753], 0.75)
    expected = 0.004 / (0.75 * 165.0) * 1e6
    assert cold_high == pytest.approx(expected, rel=1e-12)
    assert hot_high == pytest.approx(expected, rel=1e-12)


def test_box_drift_interior_maximum():
    value = box_drift_ppm_per_c([-40.0, 27.0, 125.0], [0.749, 0.752, 0.750], 0.75)
    assert value == pytest.approx(0.003 / (0.75 * 165.0) * 1e6, rel=1e-12)


def test_box_drift_point_order_free():
    temps = np.array([125.0, -40.0, 60.0, 27.0, 0.0])
    values = np.array([0.7490, 0.7502, 0.7511, 0.7508, 0.7506])
    order = np.argsort(temps)
    assert box_drift_ppm_per_c(temps, values, 0.75) == box_drift_ppm_per_c(temps[order], values[order], 0.75)


def test_box_drift_custom_range():
    value = box_drift_ppm_per_c([0.0, 50.0, 100.0], [0.750, 0.751, 0.7505], 0.75, t_lo=0.0, t_hi=100.0)
    assert value == pytest.approx(0.001 / (0.75 * 100.0) * 1e6, rel=1e-12)


@pytest.mark.parametrize(
    "temps, values, v_ref",
    [
        ([-40.0, 27.0, 85.0], [0.75, 0.75, 0.75], 0.75),
        ([27.0, 85.0, 125.0], [0.75, 0.75, 0.75], 0.75),
        ([-40.0, 27.0, 125.0, 150.0], [0.75, 0.75, 0.75, 0.75], 0.75),
        ([-40.0, 27.0, 27.0, 125.0], [0.75, 0.75, 0.75, 0.75], 0.75),
        ([-40.0, 125.0], [0.75, 0.75], 0.75),
        ([-40.0, 27.0, 125.0], [0.75, math.nan, 0.75], 0.75),
        ([-40.0, 27.0, 125.0], [0.75, 0.75], 0.75),
        ([-40.0, 27.0, 125.0], [0.75, 0.75, 0.75], 0.0),
        ([-40.0, 27.0, 125.0], [0.75, 0.75, 0.75], -0.75),
    ],
)
def test_box_drift_bad_input_fails(temps, values, v_ref):
    with pytest.raises(MeasurementError):
        box_drift_ppm_per_c(temps, values, v_ref)


# CODE PICK
def test_pick_code_known_sweep():
    codes = np.arange(16)
    values = 0.70 + 0.005 * codes
    code, value, error_pct = pick_code(codes, values, 0.7512)
    assert code == 10
    assert value == pytest.approx(0.75, rel=1e-12)
    assert error_pct == pytest.approx(-0.1597444089456841, rel=1e-9)


def test_pick_code_best_first_and_last():
    codes = [0, 1, 2, 3]
    assert pick_code(codes, [0.751, 0.760, 0.770, 0.780], 0.75)[0] == 0
    assert pick_code(codes, [0.780, 0.770, 0.760, 0.751], 0.75)[0] == 3


def test_pick_code_positive_error():
    code, value, error_pct = pick_code([4, 5], [0.7515, 0.7600], 0.75)
    assert (code, value) == (4, 0.7515)
    assert error_pct == pytest.approx(0.2, rel=1e-9)


def test_pick_code_tie_goes_low():
    assert pick_code([3, 2], [0.5, 1.0], 0.75)[0] == 2
    assert pick_code([2, 3], [1.0, 0.5], 0.75)[0] == 2
    assert pick_code([2, 3], [0.5, 1.0], 0.75)[0] == 2


def test_pick_code_single_point():
    assert pick_code([7], [0.74], 0.75)[0] == 7


@pytest.mark.parametrize(
    "codes, values, target",
    [
        ([1, 1, 2], [0.74, 0.75, 0.76], 0.75),
        ([1.5, 2], [0.74, 0.75], 0.75),
        ([1, 2], [0.74, math.nan], 0.75),
        ([], [], 0.75),
        ([1, 2], [0.74], 0.75),
        ([1, 2], [0.74, 0.75], 0.0),
        ([1, 2], [0.74, 0.75], math.inf),
    ],
)
def test_pick_code_bad_input_fails(codes, values, target):
    with pytest.raises(MeasurementError):
        pick_code(codes, values, target)


# TRIM STEPS
def test_trim_steps_largest_first_and_last():
    codes = [0, 1, 2, 3, 4]
    first = trim_steps(codes, [0.70, 0.72, 0.73, 0.74, 0.75], 0.75)
    last = trim_steps(codes, [0.70, 0.71, 0.72, 0.73, 0.75], 0.75)
    assert first["max_step_pct"] == pytest.approx(2.666666666666667, rel=1e-9)
    assert last["max_step_pct"] == pytest.approx(2.666666666666667, rel=1e-9)


def test_trim_steps_range():
    result = trim_steps(range(11), np.linspace(0.70, 0.80, 11), 0.75)
    assert result["range_lo_pct"] == pytest.approx(-6.666666666666667, rel=1e-9)
    assert result["range_hi_pct"] == pytest.approx(6.666666666666667, rel=1e-9)
    assert result["max_step_pct"] == pytest.approx(1.333333333333333, rel=1e-9)
    assert result["monotonic"] is True


def test_trim_steps_monotonic_either_way():
    assert trim_steps([0, 1, 2, 3], [0.80, 0.77, 0.75, 0.72], 0.75)["monotonic"] is True
    assert trim_steps([0, 1, 2, 3], [0.70, 0.72, 0.71, 0.73], 0.75)["monotonic"] is False
    assert trim_steps([0, 1, 2, 3], [0.70, 0.72, 0.72, 0.73], 0.75)["monotonic"] is False


def test_trim_steps_wrong_steps_counted():
    # a swapped MSB: the range falls overall, one carry rises by a large step
    falling = [0.80, 0.79, 0.78, 0.77, 0.76]
    assert trim_steps(range(5), falling, 0.75)["wrong_steps"] == 0
    assert trim_steps(range(5), [0.78, 0.77, 0.80, 0.79, 0.76], 0.75)["wrong_steps"] == 1
    assert trim_steps(range(5), [0.76, 0.77, 0.74, 0.78, 0.80], 0.75)["wrong_steps"] == 1
    assert trim_steps(range(3), [0.75, 0.75, 0.75], 0.75)["wrong_steps"] == 2
    # the ends rise, most steps fall: one wrong step, not three
    assert trim_steps(range(5), [0.70, 0.69, 0.68, 0.67, 0.80], 0.75)["wrong_steps"] == 1


def test_trim_steps_unsorted_codes():
    sorted_result = trim_steps([0, 1, 2, 3], [0.70, 0.72, 0.71, 0.73], 0.75)
    shuffled_result = trim_steps([2, 0, 3, 1], [0.71, 0.70, 0.73, 0.72], 0.75)
    assert shuffled_result == sorted_result
    assert trim_steps([3, 1, 2, 0], [0.73, 0.71, 0.72, 0.70], 0.75)["monotonic"] is True


@pytest.mark.parametrize(
    "codes, values",
    [
        ([0, 1, 3], [0.70, 0.71, 0.73]),
        ([0, 1, 1], [0.70, 0.71, 0.72]),
        ([0], [0.70]),
        ([0, 1], [0.70, math.nan]),
        ([0, 1, 2], [0.70, 0.71]),
    ],
)
def test_trim_steps_bad_input_fails(codes, values):
    with pytest.raises(MeasurementError):
        trim_steps(codes, values, 0.75)


# STEPS AGAINST PTAT
# falling steps of 1, 2 and 3 mV at 27 C; 398.15 / 300.15 K at 125 C
STEPS_27 = [0.760, 0.759, 0.757, 0.754]
HOT = 398.15 / 300.15


def _scaled(values, factors):
    """A sweep from 0.75 V whose steps are STEPS_27's times each factor."""
    steps = np.diff(STEPS_27) * np.asarray(factors)
    return np.concatenate([[0.75], 0.75 + np.cumsum(steps)])


def test_step_ptat_scaled_by_kelvin_passes():
    assert step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [HOT] * 3), 125.0) == pytest.approx(0.0, abs=1e-9)
    cold = 233.15 / 300.15
    assert step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [cold] * 3), -40.0) == pytest.approx(0.0, abs=1e-9)


def test_step_ptat_celsius_ratio_caught():
    # steps scaled by 125/27 in Celsius are far off the kelvin ratio
    result = step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [125.0 / 27.0] * 3), 125.0)
    assert result == pytest.approx((125.0 / 27.0 / HOT - 1) * 100, rel=1e-9)


def test_step_ptat_known_error():
    # one step 10% over its scaled size
    result = step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [HOT, HOT * 1.1, HOT]), 125.0)
    assert result == pytest.approx(10.0, rel=1e-9)


def test_step_ptat_double_and_flipped_fail():
    double = step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [HOT, 2 * HOT, HOT]), 125.0)
    flipped = step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [HOT, HOT, -HOT]), 125.0)
    half = step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [0.5 * HOT, HOT, HOT]), 125.0)
    assert double == pytest.approx(100.0, rel=1e-9)
    assert flipped == pytest.approx(200.0, rel=1e-9)
    assert half == pytest.approx(50.0, rel=1e-9)


def test_step_ptat_worst_either_order():
    first = step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [1.3 * HOT, 1.1 * HOT, HOT]), 125.0)
    last = step_ptat_error_pct(range(4), STEPS_27, range(4), _scaled(STEPS_27, [HOT, 1.1 * HOT, 1.3 * HOT]), 125.0)
    assert first == pytest.approx(30.0, rel=1e-9)
    assert last == pytest.approx(30.0, rel=1e-9)


def test_step_ptat_unsorted_codes():
    values = _scaled(STEPS_27, [HOT, 1.2 * HOT, HOT])
    order = [2, 0, 3, 1]
    shuffled = step_ptat_error_pct(order, np.array(STEPS_27)[order], [3, 1, 0, 2], values[[3, 1, 0, 2]], 125.0)
    assert shuffled == pytest.approx(20.0, rel=1e-9)


def test_step_ptat_reference_temperature():
    # a reference at 125 C and a sweep at 27 C: the inverse ratio
    result = step_ptat_error_pct(range(4), _scaled(STEPS_27, [HOT] * 3), range(4), STEPS_27, 27.0, 125.0)
    assert result == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize(
    "codes_ref, values_ref, codes, values, temp_c",
    [
        ([0, 1, 2], [0.76, 0.75, 0.74], [0, 1], [0.76, 0.75], 125.0),
        ([0, 1, 2], [0.76, 0.75, 0.74], [0, 1, 3], [0.76, 0.75, 0.74], 125.0),
        ([0, 1, 3], [0.76, 0.75, 0.74], [0, 1, 3], [0.76, 0.75, 0.74], 125.0),
        ([0, 1, 2], [0.76, 0.75, 0.74], [0, 1, 2], [0.76, math.nan, 0.74], 125.0),
        ([0, 1, 2], [0.76, 0.75], [0, 1, 2], [0.76, 0.75, 0.74], 125.0),
        ([0, 1, 2], [0.76, 0.75, 0.75], [0, 1, 2], [0.76, 0.75, 0.74], 125.0),
        ([0], [0.76], [0], [0.76], 125.0),
        ([], [], [], [], 125.0),
        ([0, 1, 2], [0.76, 0.75, 0.74], [0, 1, 2], [0.76, 0.75, 0.74], "hot"),
        ([0, 1, 2], [0.76, 0.75, 0.74], [0, 1, 2], [0.76, 0.75, 0.74], -300.0),
        ([0, 1, 2], [0.76, 0.75, 0.74], [0, 1, 2], ["a", "b", "c"], 125.0),
        ([0, 1, 1], [0.76, 0.75, 0.74], [0, 1, 1], [0.76, 0.75, 0.74], 125.0),
    ],
)
def test_step_ptat_bad_input_fails(codes_ref, values_ref, codes, values, temp_c):
    with pytest.raises(MeasurementError):
        step_ptat_error_pct(codes_ref, values_ref, codes, values, temp_c)


# SETTLING
TAU = 1e-6


def test_settle_rising_exponential():
    t = np.linspace(0.0, 10 * TAU, 20001)
    v = 1.0 - np.exp(-t / TAU)
    assert settle_time(t, v, 1.0) == pytest.approx(TAU * math.log(100), rel=1e-5)


def test_settle_falling_exponential():
    t = np.linspace(0.0, 10 * TAU, 20001)
    v = 1.0 + np.exp(-t / TAU)
    assert settle_time(t, v, 1.0) == pytest.approx(TAU * math.log(100), rel=1e-5)


def test_settle_interpolates_band_entry():
    # 0.5 -> 1.0 crosses 0.99 at 98% of the interval
    assert settle_time([0, 1, 2, 3], [0.0, 0.5, 1.0, 1.0], 1.0) == pytest.approx(1.98, rel=1e-12)
    assert settle_time([0, 1, 2, 3], [2.0, 1.5, 1.0, 1.0], 1.0) == pytest.approx(1.98, rel=1e-12)


def test_settle_counts_last_exit():
    t = [0, 1, 2, 3, 4, 5]
    v = [0.0, 1.0, 1.5, 1.0, 1.0, 1.0]
    assert settle_time(t, v, 1.0) == pytest.approx(2.98, rel=1e-12)


def test_settle_from_start_time():
    t = [0, 1, 2, 3, 4]
    v = [0.0, 0.0, 0.5, 1.0, 1.0]
    assert settle_time(t, v, 1.0, t_start=1.0) == pytest.approx(1.98, rel=1e-12)
    assert settle_time(t, v, 1.0, tol=0.6, t_start=1.0) == pytest.approx(0.8, rel=1e-12)


def test_settle_zero_when_inside():
    assert settle_time([0, 1, 2], [1.0, 1.005, 0.995], 1.0) == 0.0
    assert settle_time([0, 1, 2, 3], [0.0, 5.0, 1.0, 1.0], 1.0, t_start=2.0) == 0.0


def test_settle_negative_final():
    assert settle_time([0, 1, 2, 3], [0.0, -0.5, -1.0, -1.0], -1.0) == pytest.approx(1.98, rel=1e-12)


@pytest.mark.parametrize(
    "t, v, final, t_start",
    [
        ([0, 1, 2, 3], [0.0, 0.5, 0.9, 0.95], 1.0, 0.0),
        ([0, 1, 1, 3], [0.0, 0.5, 1.0, 1.0], 1.0, 0.0),
        ([0, 2, 1, 3], [0.0, 0.5, 1.0, 1.0], 1.0, 0.0),
        ([0, 1, 2, 3], [0.0, 0.5, 1.0, 1.0], 1.0, 4.0),
        ([0, 1, 2, 3], [0.0, 0.5, 1.0, 1.0], 1.0, -1.0),
        ([0, 1, 2, 3], [0.0, 0.5, 1.0, 1.0], 0.0, 0.0),
        ([0], [1.0], 1.0, 0.0),
        ([0, 1, 2], [0.0, math.nan, 1.0], 1.0, 0.0),
        ([0, 1, 2], [0.0, 1.0], 1.0, 0.0),
    ],
)
def test_settle_bad_input_fails(t, v, final, t_start):
    with pytest.raises(MeasurementError):
        settle_time(t, v, final, t_start=t_start)


# PTAT
def test_ptat_expected_known_values():
    assert K_OVER_Q == 8.617333262e-5
    assert ptat_expected(27.0) == pytest.approx(PTAT_27, rel=1e-12)
    assert ptat_expected(27.0, ratio=8) == pytest.approx(K_OVER_Q * 300.15 * math.log(8), rel=1e-12)
    np.testing.assert_allclose(
        ptat_expected([-40.0, 125.0]), K_OVER_Q * np.array([233.15, 398.15]) * math.log(24), rtol=1e-12
    )


@pytest.mark.parametrize("temp, ratio", [(math.nan, 24), (-300.0, 24), (27.0, 1), (27.0, 0.5)])
def test_ptat_expected_bad_input_fails(temp, ratio):
    with pytest.raises(MeasurementError):
        ptat_expected(temp, ratio)


# WINDOW
def test_window_normal_point_passes():
    assert window_faults(27.0, 1.02 * PTAT_27, 0.1e-3, 21.3e-6, IDD_NOMINAL) == []
    check_window(27.0, 1.02 * PTAT_27, 0.1e-3, 21.3e-6, IDD_NOMINAL)


def test_window_latch_fails_on_ptat_and_current():
    faults = window_faults(27.0, 1.1, 0.2e-3, 0.7e-3, IDD_NOMINAL)
    assert len(faults) == 2
    assert "PTAT" in faults[0] and "T=27 C" in faults[0]
    assert "supply current" in faults[1] and "700" in faults[1]
    with pytest.raises(WindowError) as caught:
        check_window(27.0, 1.1, 0.2e-3, 0.7e-3, IDD_NOMINAL)
    assert caught.value.faults == faults


def test_window_resistor_only_fails():
    faults = window_faults(27.0, 0.5e-3, 0.1e-3, 15e-6, IDD_NOMINAL)
    assert len(faults) == 1 and "PTAT" in faults[0]


@pytest.mark.parametrize("dv", [20e-3, -20e-3, 10e-3])
def test_window_branch_mismatch_fails(dv):
    faults = window_faults(27.0, PTAT_27, dv, 21.3e-6, IDD_NOMINAL)
    assert len(faults) == 1 and "V(B)-V(A)" in faults[0]


def test_window_railed_point_fails():
    # loop railed: GATE at VDD, A near a VBE, B pulled low by the start-up sink
    faults = window_faults(27.0, 0.3, -0.45, 2e-6, IDD_NOMINAL)
    assert len(faults) == 2
    assert "PTAT" in faults[0] and "V(B)-V(A)" in faults[1]


def test_window_gate_low_point_fails():
    # GATE at ground: every mirror unit fully on, current and PTAT far too high
    faults = window_faults(-40.0, 0.21, 1.5e-3, 87e-6, IDD_NOMINAL)
    assert len(faults) == 2
    assert "PTAT" in faults[0] and "supply current" in faults[1]


@pytest.mark.parametrize("sign", [1, -1])
def test_window_three_sigma_offset_passes(sign):
    # 3 sigma of the offset before it was sized (1.19 mV), either sign
    assert window_faults(125.0, ptat_expected(125.0), sign * 3.6e-3, 23e-6, IDD_NOMINAL) == []
    assert window_faults(-40.0, ptat_expected(-40.0), sign * 3.6e-3, 19e-6, IDD_NOMINAL) == []


def test_window_ptat_tolerance_both_sides():
    assert window_faults(27.0, 1.14 * PTAT_27, 0.0, 21.3e-6, IDD_NOMINAL) == []
    assert window_faults(27.0, 0.86 * PTAT_27, 0.0, 21.3e-6, IDD_NOMINAL) == []
    assert len(window_faults(27.0, 1.16 * PTAT_27, 0.0, 21.3e-6, IDD_NOMINAL)) == 1
    assert len(window_faults(27.0, 0.84 * PTAT_27, 0.0, 21.3e-6, IDD_NOMINAL)) == 1


def test_window_current_limit():
    assert window_faults(27.0, PTAT_27, 0.0, 43.9e-6, IDD_NOMINAL) == []
    assert len(window_faults(27.0, PTAT_27, 0.0, 44e-6, IDD_NOMINAL)) == 1
    assert len(window_faults(27.0, PTAT_27, 0.0, -0.7e-3, IDD_NOMINAL)) == 1


@pytest.mark.parametrize(
    "temp, ptat, dv, idd",
    [
        (math.nan, PTAT_27, 0.0, 21.3e-6),
        (27.0, math.nan, 0.0, 21.3e-6),
        (27.0, PTAT_27, math.nan, 21.3e-6),
        (27.0, PTAT_27, 0.0, math.nan),
    ],
)
def test_window_nan_is_fault(temp, ptat, dv, idd):
    assert window_faults(temp, ptat, dv, idd, IDD_NOMINAL)
    with pytest.raises(WindowError):
        check_window(temp, ptat, dv, idd, IDD_NOMINAL)


def test_window_arrays_name_the_faulty_point():
    temps = np.array([-40.0, 27.0, 125.0])
    ptats = ptat_expected(temps)
    ptats[2] = 1.1
    faults = window_faults(temps, ptats, 0.1e-3, [20e-6, 21e-6, 0.7e-3], IDD_NOMINAL)
    assert len(faults) == 2
    assert all(fault.startswith("T=125 C") for fault in faults)


@pytest.mark.parametrize(
    "temps, ptats",
    [([], []), ([27.0, 85.0], [PTAT_27, PTAT_27, PTAT_27])],
)
def test_window_bad_shape_fails(temps, ptats):
    with pytest.raises(MeasurementError):
        window_faults(temps, ptats, 0.0, 21.3e-6, IDD_NOMINAL)


@pytest.mark.parametrize("nominal", [0.0, -22e-6, math.nan])
def test_window_bad_nominal_fails(nominal):
    with pytest.raises(MeasurementError):
        window_faults(27.0, PTAT_27, 0.0, 21.3e-6, nominal)


# MISMATCH BUDGET
def test_budget_known_answer():
    shares, total = budget(0.75, {"mb": 0.7523, "r0b": 0.7420}, {"mb": 1.0, "r0b": 0.5}, {"mb": 0.8, "r0b": 0.1})
    assert shares["mb"][0] == pytest.approx(0.0023, rel=1e-9)
    assert shares["r0b"][0] == pytest.approx(-0.016, rel=1e-9)
    assert shares["mb"][1] == pytest.approx(0.00184, rel=1e-9)
    assert shares["r0b"][1] == pytest.approx(0.0016, rel=1e-9)
    assert total == pytest.approx(math.hypot(0.00184, 0.0016), rel=1e-9)


def test_budget_sign_of_step():
    up, _ = budget(0.75, {"x": 0.76}, {"x": 1.0}, {"x": 1.0})
    down, _ = budget(0.75, {"x": 0.76}, {"x": -1.0}, {"x": 1.0})
    assert up["x"][0] == pytest.approx(0.01) and down["x"][0] == pytest.approx(-0.01)


@pytest.mark.parametrize(
    "moved, steps, sigmas",
    [
        ({"x": 0.76}, {"x": 0.0}, {"x": 1.0}),
        ({"x": float("nan")}, {"x": 1.0}, {"x": 1.0}),
        ({"x": 0.76}, {}, {"x": 1.0}),
        ({}, {}, {}),
    ],
)
def test_budget_garbled_fails(moved, steps, sigmas):
    with pytest.raises(MeasurementError):
        budget(0.75, moved, steps, sigmas)


# NOISE
def test_thermal_noise_known_answer():
    # 10.1 kohm at 27 C: 12.94 nV/rtHz
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 10.1e3)
    assert density == pytest.approx(12.94e-9, rel=1e-3)
    assert thermal_noise_ratio(density, 10.1e3, 27.0) == pytest.approx(1.0, rel=1e-12)
    # a factor of 2 in the density, or R taken as 4R
    assert thermal_noise_ratio(2 * density, 10.1e3, 27.0) == pytest.approx(2.0, rel=1e-12)
    assert thermal_noise_ratio(density, 40.4e3, 27.0) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("args", [(float("nan"), 1e4, 27.0), (1e-8, 0.0, 27.0), (-1e-8, 1e4, 27.0), (1e-8, 1e4, -300.0)])
def test_thermal_noise_garbled_fails(args):
    with pytest.raises(MeasurementError):
        thermal_noise_ratio(*args)
