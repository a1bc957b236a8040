import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("opamp_bench", Path(__file__).resolve().parent.parent / "benches" / "opamp.py")
opamp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(opamp)


# REPLICA LOOP CHECK
def test_closed_loop_passes():
    opamp.check_loop_closed([27.0, -40.0, 125.0], [-55e-6, 1.2e-3, -9.9e-3])


def test_dead_point_fails_and_is_named():
    with pytest.raises(SystemExit, match=r"\[-25.0\]"):
        opamp.check_loop_closed([27.0, -30.0, -25.0], [-55e-6, -60e-6, -0.784])


def test_open_by_sign_either_way():
    for offset in (0.011, -0.011):
        with pytest.raises(SystemExit):
            opamp.check_loop_closed([27.0, 125.0], [-55e-6, offset])


def test_nan_fails():
    with pytest.raises(SystemExit):
        opamp.check_loop_closed([27.0, 30.0], [-55e-6, np.nan])


def test_missing_or_unequal_fails():
    with pytest.raises(SystemExit):
        opamp.check_loop_closed([], [])
    with pytest.raises(SystemExit):
        opamp.check_loop_closed([27.0, 30.0], [-55e-6])
