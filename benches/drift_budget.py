import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

# Drift after trim, source by source, at 27 C trim and 1.8 V, on the schematic core.
# Each source is moved alone by one sigma; the die is trimmed again to 0.75 V at 27 C
# between two neighbouring codes (linear in the code), then swept from -40 to 125 C.
# A long bench: no row reads it, and CI does not run it.
#
# Sigmas are the kit's mismatch constants for our units, typed in:
# pfet_01v8_lvt delvto 10.89 mV*um over sqrt(gate area): a group's mean over its total area;
# res_high_po w=1 l=30 0.41% a unit (body 2.06%/sqrt(30) and head), over sqrt(units) a string;
# pnp_05v5_W3p40L3p40 is 0.13 * 1.662% and bf 0.45 * 5.537% a unit, over sqrt(units) a group
# (the kit ties xti to is, and ise and vaf to bf);
# op-amp: its pair halves (nfet_01v8_lvt 5.456 mV*um) and load sides (pfet_01v8_lvt), each
# moved at its gate, so that the offset keeps its own temperature law; for comparison, not in
# the totals, a constant offset of 173 uV, the opamp bench's sigma over 20 samples at tt.
VTH_UM_MV = 10.89
NVTH_UM_MV = 5.456
RES_UNIT_PCT = 0.41
PNP_IS_PCT = 0.13 * 1.662
PNP_BF_PCT = 0.45 * 5.537
OFFSET_MV = 0.173

VDD = 1.8
# the nominal trim grid and 27 C for the trim
TEMPS = np.union1d(np.arange(reference.T_LO, reference.T_HI + 1, reference.T_STEP), [reference.T_TRIM])
WORKERS = 2

# op-amp devices moved at the gate: group, instance pattern, gate net, kit constant
OPAMP_GROUPS = {
    "M1": (r"XM1", "INN", NVTH_UM_MV),
    "M2": (r"XM2", "INP", NVTH_UM_MV),
    "M3": (r"XM3_\d+", "D1", VTH_UM_MV),
    "M4": (r"XM4_\d+", "D1", VTH_UM_MV),
}
# sources printed for comparison, left out of the totals
COMPARISON = ["offset"]
GATE_GROUPS = ["MA", "MB", "MO", "MBIAS", "MU", "MD5", "MD4", "MD3", "MD2", "MD1", "MD0"]
# string: first instance, top node, bottom node, effective units for its sigma
# (series units count one each; a branch in parallel counts by its share squared)
STRINGS = {
    "R0A": ("XR0A1", "A", "VSS", 30.0),
    "R0B": ("XR0B1", "B", "VSS", 30.0),
    "RO": ("XRO1", "VREF", "VSS", 21.0),
    "RSA": ("XRSA1", "VDD", "SA", 10.0),
    "RSB": ("XRSB1", "VDD", "SB", 10.0),
    "RSO": ("XRSO1", "VDD", "SO", 10.0),
    "RDA": ("XRDA1", "A", "E1", 4.0),
    "RDB": ("XRDB1", "B", "E1", 4.0),
    # six units in series, then four in parallel: variance 6 + 4/256 units
    "RP": ("XRP1", "B", "EQB", 6.25**2 / (6 + 4 / 256)),
    "RS": ("XRS1", "VDD", "SBIAS", 48.0),
    # four units, then two in series beside one: 4.67 units, variance 4 + 18/81
    "RSD": ("XRSD1", "VDD", "SD", (4 + 2 / 3) ** 2 / (4 + 18 / 81)),
}
PNP_GROUPS = {"Q1": r"XQ1_\d+", "Q2": r"XQ2(?:_\d+)?", "QB": r"XQB\d+"}
PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


# NETLIST
def gate_areas(text):
    """Gate area (um2) of each instance of a pfet or a subcircuit made of them, by instance name."""
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, flags=re.M | re.S | re.I):
        bodies[match.group(1).lower()] = match.group(0)

    def device_area(line):
        w = re.search(r"\bW=([\d.]+)", line, flags=re.I)
        l = re.search(r"\bL=([\d.]+)", line, flags=re.I)
        if not (w and l):
            raise SystemExit(f"core: no W and L on {line.strip()!r}")
        return float(w.group(1)) * float(l.group(1))

    def area(line):
        tokens = line.split()
        if PFET in tokens:
            return device_area(line)
        cell = next((t for t in tokens[1:] if t.lower() in bodies), None)
        if cell is None:
            raise SystemExit(f"core: {tokens[0]} is neither a pfet nor a unit cell")
        lines = [l for l in bodies[cell.lower()].splitlines() if PFET in l.split()]
        return sum(device_area(l) for l in lines)

    return area


def probed_core(sigmas):
    """cells/loubri_core.sp as drift_core, each source behind a parameter d_NAME."""
    text = (reference.ROOT / "cells" / "loubri_core.sp").read_text()
    text = re.sub(r"\bloubri_core\b", "drift_core", text)
    area = gate_areas(text)
    extra = []
    for group in GATE_GROUPS:
        pattern = rf"^(X{group}(?:\d+|_\d+) \S+) GATE (.*)$"
        lines = [m.group(0) for m in re.finditer(pattern, text, flags=re.M)]
        if not lines:
            raise SystemExit(f"core: no units of {group}")
        sigmas[group] = ("V", VTH_UM_MV * 1e-3 / sum(area(l) for l in lines) ** 0.5)
        text = re.sub(pattern, rf"\1 GATE{group} \2", text, flags=re.M)
        extra.append(f"VG{group} GATE{group} GATE {{d_{group.lower()}}}")
    for name, (instance, top, bottom, units) in STRINGS.items():
        text, count = re.subn(rf"^({instance}) {top} ", rf"\1 {top}_{name} ", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"core: {instance} does not hang from {top}")
        # d times the string's drop: (1 + d) R, TC kept
        extra.append(f"E{name} {top} {top}_{name} {top}_{name} {bottom} {{d_{name.lower()}}}")
        sigmas[name] = ("", RES_UNIT_PCT * 1e-2 / units**0.5)
    for group, pattern in PNP_GROUPS.items():
        text, count = re.subn(
            rf"^({pattern} \S+ \S+ \S+) {PNP_CELL}\s*$",
            rf"\1 drift_pnp mm_is={{d_{group.lower()}_is}} mm_bf={{d_{group.lower()}_bf}}",
            text,
            flags=re.M,
        )
        if count == 0:
            raise SystemExit(f"core: no units of {group}")
        sigmas[f"{group}_IS"] = ("", PNP_IS_PCT * 1e-2 / count**0.5)
        sigmas[f"{group}_BF"] = ("", PNP_BF_PCT * 1e-2 / count**0.5)
    if PNP_CELL in text:
        raise SystemExit(f"core: a {PNP_CELL} left outside the groups")
    ends = re.search(r"^\.ends drift_core\s*$", text, flags=re.M)
    if ends is None:
        raise SystemExit("core: no .ends drift_core")
    return text[: ends.start()] + "\n".join(extra) + "\n" + text[ends.start():]


def probed_opamp(sigmas):
    """cells/loubri_opamp.sp as drift_opamp, a source in the gate of each pair half and load side."""
    text = (reference.ROOT / "cells" / "loubri_opamp.sp").read_text()
    text = re.sub(r"\bloubri_opamp\b", "drift_opamp", text)
    extra = []
    for group, (instance, gate, constant) in OPAMP_GROUPS.items():
        pattern = rf"^({instance} \S+) {gate} (.*)$"
        lines = [m.group(0) for m in re.finditer(pattern, text, flags=re.M)]
        if not lines:
            raise SystemExit(f"op-amp: no {instance} on {gate}")
        area = sum(float(re.search(r"\bW=([\d.]+)", l).group(1)) * float(re.search(r"\bL=([\d.]+)", l).group(1)) for l in lines)
        sigmas[f"OPAMP_{group}"] = ("V", constant * 1e-3 / area**0.5)
        text = re.sub(pattern, rf"\1 {gate}_{group} \2", text, flags=re.M)
        extra.append(f"VG{group} {gate}_{group} {gate} {{d_opamp_{group.lower()}}}")
    ends = re.search(r"^\.ends drift_opamp\s*$", text, flags=re.M)
    if ends is None:
        raise SystemExit("op-amp: no .ends drift_opamp")
    return text[: ends.start()] + "\n".join(extra) + "\n" + text[ends.start():]


def pnp_cell(header):
    """The kit's pnp unit with its two mismatch draws as parameters, from the models the header includes."""
    files = re.findall(r"^\.include\s+(\S*models_bjt\.spice)\s*$", Path(header).read_text(), flags=re.M)
    if len(files) != 1:
        raise SystemExit(f"{header}: expected one include of models_bjt.spice")
    models = Path(files[0]).read_text()
    match = re.search(rf"^\.subckt\s+{PNP_CELL}\s.*?^\.ends\s+{PNP_CELL}\s*$", models, flags=re.M | re.S)
    if match is None:
        raise SystemExit(f"{files[0]}: no {PNP_CELL}")
    cell = match.group(0)
    cell, draws = re.subn(r"^\+\s*mm_(bf|is)\s*=.*$", "", cell, flags=re.M)
    cell, heads = re.subn(rf"^\.subckt\s+{PNP_CELL}\s+c b e mult=1", ".subckt drift_pnp c b e mult=1 mm_is=0 mm_bf=0", cell, flags=re.M)
    cell = re.sub(rf"^\.ends\s+{PNP_CELL}", ".ends drift_pnp", cell, flags=re.M)
    if draws != 2 or heads != 1:
        raise SystemExit(f"{files[0]}: the pnp unit is not as expected ({draws} draws, {heads} heads)")
    return cell


def top():
    text = reference.top_cell()
    text, cores = re.subn(r"\bloubri_core\s*$", "drift_core", text, flags=re.M)
    text, amps = re.subn(r"^(XAMP VDD VSS) B A (\S+(?: \S+)*) loubri_opamp\s*$", r"\1 BOS A \2 drift_opamp", text, flags=re.M)
    if cores != 1 or amps != 1:
        raise SystemExit("top cell: expected one core and XAMP with + at B and - at A")
    return text.replace(".ends loubri", "VOS BOS B {d_offset}\n.ends loubri")


# RUNS
def deck_text(run, cells, name, moved, control, code, netlist=""):
    """A deck with every source's parameter, those in moved set to their value."""
    sources, text = cells
    params = "".join(f".param d_{s.lower()}={moved.get(s, 0.0):.9g}\n" for s in sources)
    # 1 pA/V shunts: no singular matrix in gmin stepping
    netlist = ".option rshunt=1e12\n" + netlist
    analysis = {"title": f"drift budget {name}", "code": code, "top": params + text, "netlist": netlist, "control": control}
    return reference.deck(run, VDD, analysis)


def simulate(run, name, text, files):
    path = run.folder / f"{name}.sp"
    path.write_text(text)
    ngspice.run(path, run.folder)
    return [ngspice.read_wrdata(run.folder / f, reference.VECTORS)[1] for f in files]


def trim_codes(run, cells):
    """The nominal die solved from scratch at the nominal code, then every code: (nodes, code a, code b)."""
    control = f"set temp={reference.T_TRIM}\nop\nset width=1000\nprint all > drift_nodes.txt"
    simulate(run, "drift_start", deck_text(run, cells, "start", {}, control, reference.NOMINAL_CODE), [])
    nodes = reference.parse_nodes((run.folder / "drift_nodes.txt").read_text())
    lines = [f"set temp={reference.T_TRIM}"]
    for code in range(reference.CODES):
        lines += [f"alter vtrim{bit} = {VDD * ((code >> bit) & 1)}" for bit in range(6)]
        lines += ["op", reference.save(f"drift_code{code}.txt")]
    files = [f"drift_code{code}.txt" for code in range(reference.CODES)]
    points = simulate(run, "drift_codes", deck_text(run, cells, "codes", {}, "\n".join(lines), 0,
                                                    reference.nodeset_lines(nodes)), files)
    vref = np.array([float(p["vref"][0]) for p in points])
    code, _, _ = measure.pick_code(np.arange(reference.CODES), vref, reference.TARGET_V)
    # codes either side of target
    a = code if vref[code] >= reference.TARGET_V else code - 1
    if not 0 <= a < reference.CODES - 1:
        raise SystemExit(f"nominal die: no two codes around {reference.TARGET_V} V")
    return nodes, a, a + 1


def source_run(run, cells, name, moved, nodes, codes):
    """VREF(T) at the two codes with one source moved."""
    lines = []
    for code in codes:
        lines += [f"alter vtrim{bit} = {VDD * ((code >> bit) & 1)}" for bit in range(6)]
        for k, temp in enumerate(TEMPS):
            lines += [f"set temp={temp:g}", "op", reference.save(f"drift_{name}_c{code}_t{k}.txt")]
    files = [f"drift_{name}_c{code}_t{k}.txt" for code in codes for k in range(TEMPS.size)]
    points = simulate(run, f"drift_{name}", deck_text(run, cells, name, moved, "\n".join(lines), codes[0],
                                                      reference.nodeset_lines(nodes)), files)
    curves = []
    for j, code in enumerate(codes):
        data = {v: np.array([float(p[v][0]) for p in points[j * TEMPS.size:(j + 1) * TEMPS.size]]) for v in reference.VECTORS}
        reference.check_window(TEMPS, data, f"{name}, code {code}")
        curves.append(data["vref"])
    return curves


def main():
    run = reference.Run()
    sigmas = {"offset": ("V", OFFSET_MV * 1e-3)}
    core = probed_core(sigmas)
    opamp = probed_opamp(sigmas)
    sources = list(sigmas)
    cells = (sources, "\n".join([pnp_cell(run.header), core, opamp, top()]))
    nodes, code_a, code_b = trim_codes(run, cells)

    cases = {"nominal": {}}
    cases.update({s: {s: sigmas[s][1]} for s in sources})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(source_run, run, cells, name.lower(), moved, nodes, (code_a, code_b))
                   for name, moved in cases.items()}
        curves = {name: future.result() for name, future in futures.items()}

    target = reference.TARGET_V
    t27 = int(np.flatnonzero(TEMPS == reference.T_TRIM)[0])
    f0, base = measure.continuous_trim(TEMPS, *curves["nominal"], target)
    step = curves["nominal"][1] - curves["nominal"][0]
    figures = {
        "code_a": code_a,
        "nominal_drift_ppm_per_c": measure.box_drift_ppm_per_c(TEMPS, base, target),
        "nominal_trim_steps": f0,
    }
    deltas, shifts, rows = {}, {}, []
    for s in sources:
        f, trimmed = measure.continuous_trim(TEMPS, *curves[s], target)
        delta = trimmed - base
        deltas[s], shifts[s] = delta, f - f0
        untrimmed = (curves[s][0][t27] - curves["nominal"][0][t27]) / target * 100
        slope = measure.end_slope_ppm_per_c(TEMPS, delta, target)
        box = (delta.max() - delta.min()) / (target * (reference.T_HI - reference.T_LO)) * 1e6
        unit, sigma = sigmas[s]
        key = s.lower()
        figures[f"{key}_sigma"] = sigma * (1e3 if unit == "V" else 1e2)
        figures[f"{key}_untrimmed_pct"] = untrimmed
        figures[f"{key}_trim_steps"] = f - f0
        figures[f"{key}_slope_ppm_per_c"] = slope
        figures[f"{key}_box_ppm_per_c"] = box
        rows.append((s, sigma * (1e3 if unit == "V" else 1e2), "mV" if unit == "V" else "%", untrimmed, f - f0, slope, box))
    counted = [r for r in rows if r[0] not in COMPARISON]
    figures["untrimmed_sigma_pct"] = float(np.sqrt(sum(r[3] ** 2 for r in counted)))
    figures["slope_sigma_ppm_per_c"] = float(np.sqrt(sum(r[5] ** 2 for r in counted)))
    for name in COMPARISON:
        deltas.pop(name)
        shifts.pop(name)
    for label, kwargs in (("continuous", {}), ("nearest_code", {"step": step, "fraction": f0, "shifts": shifts})):
        drifts = measure.drift_population(TEMPS, base, deltas, **kwargs)
        figures[f"{label}_median_ppm_per_c"] = float(np.median(drifts))
        figures[f"{label}_mean3sigma_ppm_per_c"] = float(drifts.mean() + 3 * drifts.std())
        figures[f"{label}_above_30_pct"] = float(np.mean(drifts > 30) * 100)
    # table, largest slope first
    lines = ["| source | sigma | VREF untrimmed, 1 sigma | trim, steps | slope left, 1 sigma | box of the change |",
             "|---|---|---|---|---|---|"]
    for s, sigma, unit, untrimmed, trim, slope, box in sorted(rows, key=lambda r: -abs(r[5])):
        lines.append(f"| {s} | {sigma:.3g} {unit} | {untrimmed:+.3f}% | {trim:+.2f} | {slope:+.2f} ppm/C | {box:.2f} ppm/C |")
    (run.folder / "drift_budget.md").write_text("\n".join(lines) + "\n")
    reference.report(figures)


if __name__ == "__main__":
    main()
