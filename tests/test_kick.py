import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from loubri.ngspice import SimulationError

SPEC = importlib.util.spec_from_file_location("kick_post", Path(__file__).resolve().parent.parent / "benches" / "kick.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


def kicked(depth, tau, step=5e-9, end=35e-6, final=0.75):
    """A settled level, pulled down by depth at each of the bench's kicks and recovering with tau."""
    t = np.arange(step, end, step)
    v = np.full(t.size, final)
    for kick in post.KICKS:
        after = t >= kick
        v[after] = final - depth * np.exp(-(t[after] - kick) / tau)
    return t, v


def write(folder, name, *columns):
    rows = zip(*columns)
    (folder / name).write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def bench_files(folder, tau10=0.5e-6, tau100=1e-6, hold=0.0):
    for load, depth, tau in ((10, 57e-3, tau10), (100, 7.3e-3, tau100)):
        t, v = kicked(depth, tau)
        write(folder, f"kick_{load}.txt", t, v)
    write(folder, "state.txt", [0.0], [hold], [0.0], [1.8])


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("taus", [(0.5e-6, 1e-6), (1e-6, 0.5e-6)])
def test_kick_known_answer_worst_load(tmp_path, monkeypatch, capsys, taus):
    bench_files(tmp_path, *taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    found = figures(capsys.readouterr().out)
    # back within 0.01% of 0.75 V: depth over 75 uV, in time constants
    assert found["kick_10p_us"] == pytest.approx(taus[0] * math.log(57e-3 / 75e-6) * 1e6, rel=2e-3)
    assert found["kick_100p_us"] == pytest.approx(taus[1] * math.log(7.3e-3 / 75e-6) * 1e6, rel=2e-3)
    assert found["kick_us"] == pytest.approx(max(found["kick_10p_us"], found["kick_100p_us"]))
    assert found["kick_dip_10p_mv"] == pytest.approx(57, rel=1e-2)


def test_kick_in_hold_state_fails(tmp_path, monkeypatch):
    bench_files(tmp_path, hold=1.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post.main()


def test_kick_missing_record_fails(tmp_path, monkeypatch):
    bench_files(tmp_path)
    (tmp_path / "kick_100.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        post.main()


def test_kick_garbled_record_fails(tmp_path, monkeypatch):
    bench_files(tmp_path)
    (tmp_path / "kick_10.txt").write_text("0 0.75\n1e-6 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        post.main()
