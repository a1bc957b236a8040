import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

# Untrimmed spread source by source, at the nominal code, 27 C and 1.8 V, on the schematic
# core (its DC point equals the extracted one). Each source is moved alone: a 1 mV gate
# offset on one mirror group, 1% more on one resistor string, 1 mV of op-amp offset.
# Sigmas are the kit's mismatch constants for our units, typed in:
# pfet_01v8_lvt 10.9 mV*um over sqrt(W*L) = sqrt(0.5 * 8), then over sqrt(48) a group;
# res_high_po w=1 l=30 0.41% a unit, over sqrt(units) a string.
SIGMA_VTH_UNIT_MV = 10.9 / (0.5 * 8) ** 0.5
SIGMA_RES_UNIT_PCT = 0.41
GATE_GROUPS = {"MA": 48, "MB": 48, "MO": 48}
# string: first instance and the node it hangs from, effective units for its sigma
STRINGS = {
    "R0A": ("XR0A1", "A", 30.0),
    "R0B": ("XR0B1", "B", 30.0),
    "RO": ("XRO1", "VREF", 21.0),
    "RSA": ("XRSA1", "VDD", 10.0),
    "RSB": ("XRSB1", "VDD", 10.0),
    "RSO": ("XRSO1", "VDD", 10.0),
    "RDA": ("XRDA1", "A", 4.0),
    "RDB": ("XRDB1", "B", 4.0),
    # six units in series, then four in parallel: variance 6 + 4/256 units, 6.25 units
    "RP": ("XRP1", "B", 6.25**2 / (6 + 4 / 256)),
}
UNIT_OHM = 10.1e3
STRING_UNITS = {"R0A": 30, "R0B": 30, "RO": 21, "RSA": 10, "RSB": 10, "RSO": 10, "RDA": 4, "RDB": 4, "RP": 6.25}


def probed_core():
    """cells/loubri_core.sp renamed, with a source in each group's gate and a resistor atop each string."""
    text = (reference.ROOT / "cells" / "loubri_core.sp").read_text()
    text = re.sub(r"\bloubri_core", "budget_core", text)
    for group in GATE_GROUPS:
        text, count = re.subn(rf"^(X{group}\d+ \S+) GATE ", rf"\1 GATE{group} ", text, flags=re.M)
        if count == 0:
            raise SystemExit(f"core: no units of {group}")
    extra = [f"VG{group} GATE{group} GATE 0" for group in GATE_GROUPS]
    for name, (instance, node, _) in STRINGS.items():
        text, count = re.subn(rf"^({instance}) {node} ", rf"\1 {node}_{name} ", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"core: {instance} does not hang from {node}")
        extra.append(f"RX{name} {node} {node}_{name} 1e-3")
    head = re.search(r"^\.ends budget_core\s*$", text, flags=re.M)
    if head is None:
        raise SystemExit("core: no .ends budget_core")
    return text[: head.start()] + "\n".join(extra) + "\n" + text[head.start():]


def top():
    text = reference.top_cell()
    text, cores = re.subn(r"\bloubri_core\s*$", "budget_core", text, flags=re.M)
    text, amps = re.subn(r"^(XAMP VDD VSS) B A ", r"\1 BOS A ", text, flags=re.M)
    if cores != 1 or amps != 1:
        raise SystemExit("top cell: expected one core and XAMP with + at B and - at A")
    return text.replace(".ends loubri", "VOS BOS B 0\n.ends loubri")


def main():
    run = reference.Run()
    cases = {"offset": ("v.xdut.vos", "dc", 1e-3)}
    cases.update({group: (f"v.xdut.xcore.vg{group.lower()}", "dc", 1e-3) for group in GATE_GROUPS})
    cases.update(
        {name: (f"r.xdut.xcore.rx{name.lower()}", "resistance", 0.01 * STRING_UNITS[name] * UNIT_OHM) for name in STRINGS}
    )
    lines = [f"set temp={reference.T_TRIM}", "op", "wrdata budget_base.txt v(vref)"]
    for name, (device, key, value) in cases.items():
        rest = "1e-3" if key == "resistance" else "0"
        lines += [
            f"alter {device} {key} = {value}" if key == "dc" else f"alter {device} = {value}",
            "op",
            f"wrdata budget_{name}.txt v(vref)",
            f"alter {device} {key} = {rest}" if key == "dc" else f"alter {device} = {rest}",
        ]
    top_text = probed_core() + "\n" + top()
    deck = reference.deck(run, 1.8, {"title": "budget", "code": reference.NOMINAL_CODE, "top": top_text, "control": "\n".join(lines)})
    path = run.folder / "budget.sp"
    path.write_text(deck)
    ngspice.run(path, run.folder)

    def vref(name):
        return ngspice.read_point(run.folder / f"budget_{name}.txt", "vref")

    base = vref("base")
    moved = {name: vref(name) for name in cases}
    # steps: mV for offset and gates, % for strings; VREF in mV
    steps = {"offset": 1.0, **{g: 1.0 for g in GATE_GROUPS}, **{s: 1.0 for s in STRINGS}}
    sigmas = {"offset": 1.0}
    sigmas.update({g: SIGMA_VTH_UNIT_MV / units**0.5 for g, units in GATE_GROUPS.items()})
    sigmas.update({s: SIGMA_RES_UNIT_PCT / units**0.5 for s, (_, _, units) in STRINGS.items()})
    mirror_moved = {k: v * 1e3 for k, v in moved.items() if k != "offset"}
    shares, total = measure.budget(base * 1e3, mirror_moved, steps, sigmas)
    gain, _ = measure.budget(base * 1e3, {"offset": moved["offset"] * 1e3}, steps, sigmas)
    figures = {"vref_v": base, "offset_gain": -gain["offset"][0]}
    for name, (sensitivity, share) in shares.items():
        figures[f"{name.lower()}_mv_per_step"] = sensitivity
        figures[f"{name.lower()}_share_mv"] = share
    figures["mismatch_sigma_mv"] = total
    figures["mismatch_sigma_pct"] = total / (base * 1e3) * 100
    reference.report(figures)


if __name__ == "__main__":
    main()
