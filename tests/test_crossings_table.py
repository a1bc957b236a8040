import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from crossings_table import read_log, table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"
BENCHES = ["idd", "opamp"]


def row_line(text, name):
    (line,) = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


# KNOWN ANSWER
def test_rows_land_in_their_corner():
    text = table(CONFIG, CASES, ["slow_hv", "fast_lv"], BENCHES)
    assert row_line(text, "supply_current") == ["supply_current", "at most 40", "21.31033 uA, met", "no value"]
    assert row_line(text, "opamp_offset_change") == [
        "opamp_offset_change",
        "at most 40",
        "20.56 uV, met",
        "46.1 uV at temp=27, **missed**",
    ]
    # a row with no limit is printed, not counted as missed
    assert row_line(text, "idd_printed") == ["idd_printed", "no limit", "21.31 uA, printed", ""]
    assert "2 row results missed or without value, 1 runs stopped." in text


def test_corner_order_swaps_columns():
    text = table(CONFIG, CASES, ["fast_lv", "slow_hv"], BENCHES)
    assert row_line(text, "supply_current")[2:] == ["no value", "21.31033 uA, met"]
    assert "| slow_hv | ss | 1.98 V | -40 C | high |" in text
    assert "| fast_lv | ff | 1.62 V | 125 C | low |" in text


def test_stopped_run_is_shown():
    runs, rows, _ = read_log(CASES / "fast_lv.log", "fast_lv", BENCHES)
    idd = [run for run in runs if run["bench"] == "idd"]
    assert len(idd) == 1 and idd[0]["stopped"] and "PTAT voltage" in idd[0]["text"]
    opamp = [run for run in runs if run["bench"] == "opamp"]
    assert opamp[0]["where"] == "fast_lv temp=27" and not opamp[0]["stopped"]


# BAD INPUT
@pytest.mark.parametrize(
    "corner, says",
    [
        ("unfinished", "no closing line"),
        ("garbled", "unparsed row line"),
        ("unknown_status", "unknown status"),
        ("no_opamp", "no run of opamp"),
        ("absent", "missing"),
    ],
)
def test_bad_log_fails(corner, says):
    with pytest.raises(SystemExit, match=says):
        read_log(CASES / f"{corner}.log", corner, BENCHES)


def test_corner_not_in_config_fails():
    with pytest.raises(SystemExit, match="no corner"):
        table(CONFIG, CASES, ["slow_hv", "tt"], BENCHES)
