import re
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from loubri.ngspice import SimulationError, failure_lines, read_point, read_wrdata, run

CASES = Path(__file__).parent / "cases"


def staged(name, tmp_path):
    """Copy a case deck into tmp_path."""
    shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / name


def fake_ngspice(tmp_path, body):
    """Put a shell stand-in named ngspice on a private PATH."""
    bin_directory = tmp_path / "bin"
    bin_directory.mkdir()
    program = bin_directory / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return str(bin_directory)


# RUNNING
def test_divider_figures(tmp_path):
    deck = staged("divider.sp", tmp_path)
    text = run(deck, tmp_path)
    assert (tmp_path / "divider.log").read_text() == text
    assert re.search(r"^v\(out\)\s*=\s*7\.50*e-01$", text, re.M)
    assert re.search(r"^idd_ua\s*=\s*7\.50*e\+02$", text, re.M)
    assert "ratio = 0.5" in text


def test_relative_deck_resolves_in_workdir(tmp_path):
    staged("divider.sp", tmp_path)
    text = run("divider.sp", tmp_path)
    assert re.search(r"^v\(out\)\s*=\s*7\.50*e-01$", text, re.M)
    assert (tmp_path / "divider.log").is_file()


def test_syntax_error_deck_fails(tmp_path):
    deck = staged("syntax_error.sp", tmp_path)
    with pytest.raises(SimulationError) as caught:
        run(deck, tmp_path)
    message = str(caught.value)
    assert "syntax_error.sp" in message
    assert "Error on line 3" in message
    assert "Error on line 3" in (tmp_path / "syntax_error.log").read_text()


def test_failed_measure_fails(tmp_path):
    deck = staged("measure_failed.sp", tmp_path)
    with pytest.raises(SimulationError) as caught:
        run(deck, tmp_path)
    assert "measure_failed.sp" in str(caught.value)
    assert "vcross" in str(caught.value)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="nothere.sp"):
        run("nothere.sp", tmp_path)
    assert not (tmp_path / "nothere.log").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = staged("divider.sp", tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="not found on PATH"):
        run(deck, tmp_path)


def test_nonzero_exit_quotes_last_line(tmp_path, monkeypatch):
    deck = staged("divider.sp", tmp_path)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'echo "vout = 1.0"\necho "segfault here" >&2\nexit 3'))
    with pytest.raises(SimulationError) as caught:
        run(deck, tmp_path)
    assert "exit code 3" in str(caught.value)
    assert "segfault here" in str(caught.value)


def test_failure_line_with_zero_exit_fails(tmp_path, monkeypatch):
    deck = staged("divider.sp", tmp_path)
    body = 'echo "vout = 1.0"\necho "Warning: singular matrix:  check node out"\nexit 0'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    with pytest.raises(SimulationError, match="singular matrix"):
        run(deck, tmp_path)


@pytest.mark.parametrize(
    "line",
    [
        "Error on line 3 or its substitute:",
        "Error: measure  vcross  when(WHEN) : out of interval",
        "ERROR: fatal error in ngspice, exit(1)",
        "PPerror: syntax error in line segment",
        "    Simulation interrupted due to error!",
        "no simulations run!",
        "doAnalyses: OP:  Timestep too small; cause unrecorded.",
        "Warning: singular matrix:  check node out",
        "Warning: source stepping failed",
        "could not find a valid modelname",
        "warning, can't find model 'nomodel' from line",
        " meas dc vcross when v(out)=5 failed!",
        "Note: Can't find the initialization file spinit.",
        "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
        "Warning from checkvalid: vector nonode is not available or has zero length.",
    ],
)
def test_failure_patterns_match(line):
    assert failure_lines("ok line\n" + line + "\n") == [line.strip()]


@pytest.mark.parametrize(
    "line",
    [
        "Note: No compatibility mode selected!",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Warning: Dynamic gmin stepping failed",
        "Using SPARSE 1.3 as Direct Linear Solver",
        "Note: Simulation executed from .control section ",
        "error_pct = 0.12",
        "error = 0.12",
        "vref                =  7.401e-01",
    ],
)
def test_normal_lines_do_not_match(line):
    assert failure_lines(line) == []


# FIGURES
# WRDATA
def test_wrdata_deck_real_and_complex(tmp_path):
    deck = staged("wrdata.sp", tmp_path)
    run(deck, tmp_path)
    sweep, vectors = read_wrdata(tmp_path / "sweep.dat", ["v(out)", "v(in)"])
    np.testing.assert_allclose(sweep, [0.0, 0.25, 0.5, 0.75, 1.0], atol=1e-12)
    np.testing.assert_allclose(vectors["v(out)"], sweep, atol=1e-9)
    np.testing.assert_allclose(vectors["v(in)"], sweep, atol=1e-12)

    frequency, response = read_wrdata(tmp_path / "response.dat", ["v(out)"], complex_values=True)
    assert frequency.size == 5
    expected = 1 / (1 + 2j * math.pi * frequency * 1e3 * 1e-6)
    np.testing.assert_allclose(response["v(out)"], expected, rtol=1e-6)
    assert response["v(out)"].dtype.kind == "c"


def test_wrdata_pair_columns():
    x, vectors = read_wrdata(CASES / "wrdata_pair.dat", ["a", "b"])
    np.testing.assert_array_equal(x, [0.0, 1e-6, 2e-6])
    np.testing.assert_array_equal(vectors["a"], [1.0, 1.1, 1.2])
    np.testing.assert_array_equal(vectors["b"], [2.0, 2.1, 2.2])


@pytest.mark.parametrize(
    "name, match",
    [
        ("wrdata_empty.dat", "empty"),
        ("wrdata_mismatch.dat", "row 3"),
        ("wrdata_short_row.dat", "line 2"),
        ("wrdata_garbled.dat", "line 2"),
        ("wrdata_nan.dat", "non-finite"),
        ("wrdata_missing.dat", "does not exist"),
    ],
)
def test_bad_wrdata_fails(name, match):
    names = ["y"] if name in ("wrdata_garbled.dat", "wrdata_nan.dat") else ["a", "b"]
    with pytest.raises(SimulationError, match=match):
        read_wrdata(CASES / name, names)


def test_wrdata_wrong_vector_count_fails():
    with pytest.raises(SimulationError, match="expected 2 numbers"):
        read_wrdata(CASES / "wrdata_pair.dat", ["a"])


def test_wrdata_complex_expects_three_columns():
    with pytest.raises(SimulationError, match="expected 6 numbers"):
        read_wrdata(CASES / "wrdata_pair.dat", ["a", "b"], complex_values=True)


# ONE POINT
def test_read_point_known_answer(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 0.0000000000e+00  7.4967477179e-01\n")
    assert read_point(path, "vref") == pytest.approx(0.74967477179, rel=1e-12)


@pytest.mark.parametrize("text", ["0 0.75\n1 0.76\n", "", "0 garbage\n"])
def test_read_point_not_one_point_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_point(path, "vref")


def test_read_point_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_point(tmp_path / "none.txt", "vref")
