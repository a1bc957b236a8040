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


def test_bench_top_is_the_top_with_a_startup_supply_and_an_offset():
    ports, devices = body((ROOT / "cells" / "loubri.sp").read_text(), "loubri")
    bench_ports, bench_devices = body((ROOT / "benches" / "falsestate.sp").read_text(), "loubri_bench")
    assert bench_ports == ports[:2] + ["VST"] + ports[2:]
    names = [d[0].upper() for d in devices]
    assert names.count("XSTART") == 1 and names.count("XAMP") == 1
    expected = []
    for device in devices:
        if device[0].upper() == "XSTART":
            device = [device[0], "VST"] + device[2:]
        if device[0].upper() == "XAMP":
            # VDD VSS INP INN OUT IB: the inverting input through the offset source
            assert device[4] == "A"
            expected.append(["Vos", "A", "AN", "{vos}"])
            device = device[:4] + ["AN"] + device[5:]
        expected.append(device)
    assert bench_devices == expected
