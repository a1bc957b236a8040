import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(text, name):
    """Device lines of one subcircuit, comments and blank lines dropped, and its port list."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.I)]
    ends = [k for k, line in enumerate(lines) if re.match(rf"\s*\.ends\s+{name}\s*$", line, re.I)]
    assert len(heads) == 1 and len(ends) == 1, f"{name}: one .subckt and one .ends expected"
    ports = lines[heads[0]].split()[2:]
    devices = [line.split() for line in lines[heads[0] + 1 : ends[0]] if line.strip() and not line.lstrip().startswith("*")]
    return ports, devices


def test_bench_top_is_the_top_with_a_startup_supply():
    ports, devices = body((ROOT / "cells" / "loubri.sp").read_text(), "loubri")
    bench_ports, bench_devices = body((ROOT / "benches" / "falsestate.sp").read_text(), "loubri_bench")
    assert bench_ports == ports[:2] + ["VST"] + ports[2:]
    expected = [d if d[0].upper() != "XSTART" else [d[0], "VST"] + d[2:] for d in devices]
    assert [d[0].upper() for d in devices].count("XSTART") == 1
    assert bench_devices == expected
