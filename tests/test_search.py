import math

import numpy as np
import pytest

from loubri.measure import MeasurementError, search_code
from loubri.reference import UNITS_R0, UNITS_RD, UNITS_ROUT, UNITS_RP, mirror_ratio


# TRIM SEARCH
def falling(code):
    # about 0.79 V at code 0, 0.71 V at code 63, as the DAC's log steps
    return 0.75 - 0.0259 * 3.3 / 1.28 * math.log((48 + code) / 79)


def test_search_finds_nearest_code():
    code, points = search_code(falling, 0.75)
    every = [falling(c) for c in range(64)]
    assert code == int(np.argmin(np.abs(np.array(every) - 0.75)))
    assert len(points) <= 9


@pytest.mark.parametrize("target, expected", [(0.7950, 0), (0.7000, 63)])
def test_search_ends(target, expected):
    code, _ = search_code(lambda c: 0.795 - 0.095 * c / 63, target)
    assert code == expected


def test_search_rising_output_fails():
    # a swapped sign: the search assumes VREF falls with the code
    with pytest.raises(MeasurementError):
        search_code(lambda c: 0.70 + 0.001 * c, 0.735)


def carry(code):
    # a 10 mV step at the MSB carry
    return 0.80 - 0.001 * code - (0.010 if code >= 32 else 0.0)


@pytest.mark.parametrize("target, expected", [(0.761, 32), (0.766, 31)])
def test_search_uneven_step_both_orders(target, expected):
    code, _ = search_code(carry, target)
    assert code == expected


def test_search_garbled_value_fails():
    with pytest.raises(MeasurementError):
        search_code(lambda c: float("nan"), 0.75)


# MIRROR RATIO
def node_voltages(ratio):
    vb, ve1, ptat = 0.69, 0.688, 0.083
    i_b = vb / UNITS_R0 + (vb - ve1) / UNITS_RD + ptat / UNITS_RP
    return {
        "vref": np.array([ratio * i_b * UNITS_ROUT]),
        "vb": np.array([vb]),
        "ve1": np.array([ve1]),
        "ptat": np.array([ptat]),
    }


@pytest.mark.parametrize("ratio", [1.0, 1.002, 0.5])
def test_mirror_ratio_known_answer(ratio):
    assert mirror_ratio(node_voltages(ratio))[0] == pytest.approx(ratio, rel=1e-12)
