import os
import re
from pathlib import Path

import numpy as np

from loubri import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
TARGET_V = 0.75
CODES = 64
# the code at the middle of the trim range
NOMINAL_CODE = 31
T_TRIM = 27.0
T_LO, T_HI, T_STEP = -40.0, 125.0, 5.0
# design supply current, the buffer on (36 uA at tt, about 47 uA at ff_hot): the normal-state
# window allows twice this, under the 94 to 100 uA of the GATE-low state
IDD_NOMINAL = 30e-6

# unit counts of the core strings, for the mirror ratio from node voltages
UNITS_R0, UNITS_RD, UNITS_RP, UNITS_ROUT = 30.0, 4.0, 6.25, 21.0

VECTORS = ["vref", "ptat", "dba", "idd", "va", "vb", "veqb", "ve1", "vrefbuf"]
# the trim procedure measures the buffered output
TRIM_NODE = "vrefbuf"


# ENVIRONMENT
class Run:
    """One corner or sample, as signoff sets it up."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise SystemExit(f"missing {path}")


def top_cell(text=None):
    """The top subcircuit without its includes: signoff supplies the leaf cells."""
    if text is None:
        text = (ROOT / "cells" / "loubri.sp").read_text()
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.include\b", line, re.I)]
    return "\n".join(lines) + "\n"


def loop_top(text=None):
    """The top as loubri_loop: the op-amp output on port GDRIVE and GATE a port, and the buffer's
    output on port BFB, VREFBUF a port already, for a probe in each loop."""
    lines = top_cell(text).splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+loubri\s", line, re.I)]
    ends = [k for k, line in enumerate(lines) if re.match(r"\s*\.ends\s+loubri\s*$", line, re.I)]
    amps = [k for k, line in enumerate(lines) if re.match(r"\s*XAMP\s", line, re.I)]
    bufs = [k for k, line in enumerate(lines) if re.match(r"\s*XBUF\s", line, re.I)]
    if len(heads) != 1 or len(ends) != 1 or len(amps) != 1 or len(bufs) != 1:
        raise SystemExit("top cell: expected one .subckt loubri, one .ends loubri, one XAMP and one XBUF line")
    buf = lines[bufs[0]].split()
    # XBUF VDD VSS INP INN OUT IB PD loubri_buffer, INN on OUT; the probe goes into OUT,
    # so that every return path to the buffer (INN, and the filter's switches on INP) is inside it
    if len(buf) != 9 or buf[-1].lower() != "loubri_buffer" or buf[4].upper() != buf[5].upper():
        raise SystemExit(f"top cell: XBUF line not as expected: {lines[bufs[0]].strip()!r}")
    buf[5] = "BFB"
    lines[bufs[0]] = " ".join(buf)
    amp = lines[amps[0]].split()
    # XAMP VDD VSS INP INN OUT IB PD loubri_opamp
    if len(amp) != 9 or amp[-1].lower() != "loubri_opamp" or amp[5].upper() != "GATE":
        raise SystemExit(f"top cell: XAMP line not as expected: {lines[amps[0]].strip()!r}")
    amp[5] = "GDRIVE"
    lines[amps[0]] = " ".join(amp)
    head = lines[heads[0]].split()
    head[1] = "loubri_loop"
    lines[heads[0]] = " ".join(head + ["GDRIVE", "GATE", "BFB"])
    lines[ends[0]] = ".ends loubri_loop"
    return "\n".join(lines) + "\n"


# DECKS
def deck(run, vdd, analysis):
    """A deck around the header and netlist, with static TRIM pins and PD low through 1 kohm."""
    code = int(analysis["code"])
    bits = "".join(
        f"Vtrim{bit} tp{bit} 0 {vdd * ((code >> bit) & 1)}\nRtrim{bit} tp{bit} TRIM{bit} 1k\n" for bit in range(6)
    )
    return f"""loubri {analysis['title']}
.include {run.header}
.include {run.netlist}
{analysis.get('top') or top_cell()}
* SUPPLY AND PINS
Vdd VDD 0 {vdd}
{bits}Vpd pdp 0 0
Rpd pdp PD 1k
XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri
* the ADC's reference input, no DC load
CL VREFBUF 0 10p
{analysis.get('netlist', '')}
* ppm-level figures: the default reltol leaves 0.1% in every DC point
.option reltol=1e-5
* solver: KLU, under half the time of the default one
.option klu

.control
set num_threads=1
{analysis['control']}
.endc
.end
"""


DEFINE = (
    "let vref = v(vref)\nlet ptat = v(xdut.b) - v(xdut.eqb)\nlet dba = v(xdut.b) - v(xdut.a)\n"
    "let idd = -i(Vdd)\nlet va = v(xdut.a)\nlet vb = v(xdut.b)\nlet veqb = v(xdut.eqb)\nlet ve1 = v(xdut.e1)\n"
    "let vrefbuf = v(vrefbuf)"
)


def save(path):
    return f"{DEFINE}\nwrdata {path} {' '.join(VECTORS)}"


def simulate(run, name, vdd, analysis, files):
    path = run.folder / f"{name}.sp"
    path.write_text(deck(run, vdd, analysis))
    ngspice.run(path, run.folder)
    return [ngspice.read_wrdata(run.folder / f, VECTORS) for f in files]


# SWEEPS
# nodes that the code sets, left to the solver in a code sweep
_CODE_NODES = re.compile(r"^(tp\d|trim\d|xdut\.xtrim\.)", re.I)
_NODE_NAME = re.compile(r"^[a-z0-9_.]+$", re.I)
_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# the figures that save() defines with let; vref and vrefbuf are also nodes
_LETS = set(VECTORS) - {"vref", "vrefbuf"}


def parse_nodes(text):
    """Node voltages from ngspice's 'print all' at an operating point.

    Branch currents and device internals (names with '#') are left out, and so are the
    nodes that the code sets and the figures defined with let, so that the result serves
    as .nodeset at any code.
    """
    nodes = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = _PRINTED.match(line)
        if not match:
            raise ngspice.SimulationError(f"node list: unparsed line {line.strip()!r}")
        name, token = match.groups()
        value = ngspice.parse_value(token)
        if value is None or not np.isfinite(value):
            raise ngspice.SimulationError(f"node list: {name} = {token!r} is not a number")
        if "#" in name or not _NODE_NAME.match(name) or _CODE_NODES.match(name) or name.lower() in _LETS:
            continue
        nodes[name.lower()] = value
    for needed in ("vref", "xdut.gate", "xdut.a", "xdut.b"):
        if needed not in nodes:
            raise ngspice.SimulationError(f"node list: no {needed}")
    return nodes


def temperature_tag(temp):
    """A file name's part for a temperature: none at the trim temperature, '_m40c' at -40 C."""
    if temp == T_TRIM:
        return ""
    return f"_{temp:g}c".replace("-", "m")


def run_state_nodeset(vdd):
    """.nodeset lines for the filter's logic in its run state and the buffer's nodes near 0.75 V.

    With the filter's timer and the buffer together, gmin and source stepping from nothing can
    fail (a mismatch sample at tt, 27 C); these nodes set the timer's state, not the core's.
    """
    levels = {
        "xdut.xfilt.hold": 0.0, "xdut.xfilt.holdb": vdd, "xdut.xfilt.t": 0.0, "xdut.xfilt.tq": vdd,
        "xdut.xfilt.sq": vdd, "xdut.xfilt.ss": 0.0, "xdut.xfilt.rstb": vdd,
        "xdut.xfilt.fn": TARGET_V, "xdut.inb": TARGET_V, "vrefbuf": TARGET_V,
    }
    return nodeset_lines(levels)


def operating_point(run, vdd, code, temp=T_TRIM):
    """One DC point at a code, the core solved from scratch, so it shows where the start-up leaves it.

    The filter's logic starts from its run state (run_state_nodeset). Returns the point's
    figures and every node voltage, for a code sweep's .nodeset.
    """
    name = f"code{code}{temperature_tag(temp)}"
    nodes = f"nodes{code}{temperature_tag(temp)}.txt"
    control = f"set temp={temp}\nop\n{save(f'{name}.txt')}\nset width=1000\nprint all > {nodes}"
    analysis = {"title": f"code {code} at {temp:g} C", "code": code, "control": control, "netlist": run_state_nodeset(vdd)}
    ((_, data),) = simulate(run, name, vdd, analysis, [f"{name}.txt"])
    check_window(np.array([temp]), data, f"code {code} at {temp:g} C")
    path = run.folder / nodes
    if not path.is_file():
        raise ngspice.SimulationError(f"code {code} at {temp:g} C: no node list {path}")
    point = {key: float(values[0]) for key, values in data.items()}
    return point, parse_nodes(path.read_text())


# the steering switches' drops, each DK node over E1
DROPS = [f"drop{bit}" for bit in range(6)]


def code_sweep(run, vdd, nodes, temp=T_TRIM, drops=False):
    """Every code's DC point in one session.

    A point solved from scratch falls back to gmin stepping, about 3 s each; with the
    nodes of one solved point as .nodeset, Newton converges at every code directly.
    The .nodeset only starts the solver: each point is checked against the window.
    With drops, the sweep's 'drop0' to 'drop5' hold V(DKk) - V(E1) at the last code,
    where every bit steers into E1.
    """
    tag = temperature_tag(temp)
    lines = [f"set temp={temp}"]
    for code in range(CODES):
        lines += [f"alter vtrim{bit} = {vdd * ((code >> bit) & 1)}" for bit in range(6)]
        lines += ["op", save(f"sweep_code{code}{tag}.txt")]
    if drops:
        lines += [f"let drop{bit} = v(xdut.dk{bit}) - v(xdut.e1)" for bit in range(6)]
        lines += [f"wrdata drops{tag}.txt {' '.join(DROPS)}"]
    analysis = {"title": f"code sweep at {temp:g} C", "code": 0, "netlist": nodeset_lines(nodes), "control": "\n".join(lines)}
    files = [f"sweep_code{code}{tag}.txt" for code in range(CODES)]
    results = simulate(run, f"codes{tag}", vdd, analysis, files)
    sweep = {name: [] for name in VECTORS}
    for code, (_, data) in enumerate(results):
        check_window(np.array([temp]), data, f"code sweep at {temp:g} C, code {code}")
        for name in VECTORS:
            sweep[name].append(float(data[name][0]))
    sweep = {name: np.array(values) for name, values in sweep.items()}
    if drops:
        _, data = ngspice.read_wrdata(run.folder / f"drops{tag}.txt", DROPS)
        sweep.update({name: np.array([float(data[name][0])]) for name in DROPS})
    return np.arange(CODES), sweep


def nodeset_lines(nodes):
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(nodes.items()))


# a DC point converges straight from a .nodeset this far away in temperature; the sweep
# walks out from 27 C in legs, each from the last point of the leg before
NODESET_REACH = 20.0


def temperature_legs(temps, start=T_TRIM, reach=NODESET_REACH):
    """The sweep's temperatures in legs walking out from start: [(nodeset temperature, [temps])].

    Each leg's points lie within reach of its nodeset's temperature, and the next leg starts
    from the last point of the one before, on each side of start.
    """
    temps = [float(t) for t in temps]
    if not temps or len(set(temps)) != len(temps):
        raise measure.MeasurementError("temperature legs: no temperatures, or one twice")
    legs = []
    for side in (sorted(t for t in temps if t < start)[::-1], sorted(t for t in temps if t >= start)):
        origin, leg = start, []
        for temp in side:
            if abs(temp - origin) > reach and leg:
                legs.append((origin, leg))
                origin, leg = leg[-1], []
            if abs(temp - origin) > reach:
                raise measure.MeasurementError(f"temperature legs: {temp:g} C is more than {reach:g} C from {origin:g} C")
            leg.append(temp)
        if leg:
            legs.append((origin, leg))
    return legs


def walk_legs(run, vdd, code, nodes, temps, name, table_of, solved=None):
    """One DC point at each temperature, in legs walking out from the 27 C nodes (temperature_legs).

    Each leg is one deck, name_legK.sp, from the nodes of the last point of the leg before; each
    point's figures go to table_of(temp). Returns, and fills solved with, the nodes of 27 C and of
    each leg's last point by temperature.
    """
    solved = {} if solved is None else solved
    solved[T_TRIM] = nodes
    for leg_number, (origin, leg) in enumerate(temperature_legs(temps)):
        lines = []
        for temp in leg:
            lines += [f"set temp={temp:g}", "op", save(table_of(temp))]
        lines += ["set width=1000", f"print all > {name}_nodes{leg_number}.txt"]
        analysis = {"title": f"{name}, code {code}, leg {leg_number}", "code": code,
                    "netlist": nodeset_lines(solved[origin]), "control": "\n".join(lines)}
        simulate(run, f"{name}_leg{leg_number}", vdd, analysis, [table_of(temp) for temp in leg])
        solved[leg[-1]] = parse_nodes((run.folder / f"{name}_nodes{leg_number}.txt").read_text())
    return solved


def temperature_sweep(run, vdd, code, nodes, step=T_STEP, name="temperature", table="sweep.txt", solved=None):
    """VREF from -40 to 125 C at one code, one DC point a temperature.

    A point more than about 20 C from its .nodeset's temperature falls back to gmin and
    source stepping, which the buffer's filter and timer can defeat; the sweep walks out
    from the 27 C nodes in legs of one deck each, every leg from the last point of the
    one before. The decks are name_legK.sp, and the whole sweep goes to table. A dict passed
    as solved gets the nodes of each leg's last point by its temperature.
    """
    temps = np.arange(T_LO, T_HI + step / 2, step)
    index = {float(temp): k for k, temp in enumerate(temps)}
    walk_legs(run, vdd, code, nodes, temps, name, lambda temp: f"{name}{index[temp]}.txt", solved)
    results = [ngspice.read_wrdata(run.folder / f"{name}{k}.txt", VECTORS) for k in range(temps.size)]
    data = {vector: np.array([float(point[vector][0]) for _, point in results]) for vector in VECTORS}
    check_window(temps, data, f"temperature sweep, code {code}")
    # the whole sweep in wrdata's layout, for the plots
    rows = (" ".join(f"{t:.6e} {data[vector][k]:.10e}" for vector in VECTORS) for k, t in enumerate(temps))
    (run.folder / table).write_text("\n".join(rows) + "\n")
    return temps, data


def nodes_at(run, vdd, code, nodes, temp, step=T_STEP, name="walk"):
    """Every node at one temperature, walked out from the 27 C nodes in legs of 5 C points."""
    temp = float(temp)
    if temp == T_TRIM:
        return dict(nodes)
    direction = 1.0 if temp > T_TRIM else -1.0
    points = list(np.arange(T_TRIM + direction * step, temp, direction * step)) + [temp]
    return walk_legs(run, vdd, code, nodes, points, name, lambda point: f"{name}_{point:g}c.txt".replace("-", "m"))[temp]


def loop_nodeset(nodes):
    """.nodeset lines for the loop bench's top: GATE and GDRIVE, VREFBUF and BFB are its nets there."""
    renamed = {}
    for name, value in nodes.items():
        if name == "xdut.gate":
            renamed["gate"] = renamed["gdrive"] = value
        elif name == "vrefbuf":
            renamed["vrefbuf"] = renamed["bfb"] = value
        else:
            renamed[name] = value
    return nodeset_lines(renamed)


def probe_margins(folder, voltage_file, current_file, where):
    """Phase margin, crossover and gain margin from the two wrdata files of Tian's probe (v, i each)."""
    freq, voltage = ngspice.read_wrdata(Path(folder) / voltage_file, ["v", "i"], complex_values=True)
    freq_i, current = ngspice.read_wrdata(Path(folder) / current_file, ["v", "i"], complex_values=True)
    if freq.size != freq_i.size or not (freq == freq_i).all():
        raise SystemExit(f"{where}: the probe runs have different frequencies")
    gain = measure.loop_gain_tian(voltage["v"], voltage["i"], current["v"], current["i"])
    return measure.loop_margins(freq.real, gain)


def check_window(temps, data, where):
    faults = measure.window_faults(temps, data["ptat"], data["dba"], data["idd"], IDD_NOMINAL)
    if faults:
        raise SystemExit(f"{where}: outside the normal-state window:\n" + "\n".join(faults[:20]))


def check_window_file(path, temp, after=None):
    """The window at the points a deck wrote with wrdata ptat dba idd, from x = after on."""
    x, data = ngspice.read_wrdata(path, ["ptat", "dba", "idd"])
    keep = x >= after if after is not None else np.ones(x.size, dtype=bool)
    if not keep.any():
        raise SystemExit(f"{path}: no point at or after {after}")
    check_window(np.full(keep.sum(), temp), {key: values[keep] for key, values in data.items()}, str(path))
    return int(keep.sum())


# FIGURES
def mirror_ratio(data):
    """I(MO)/I(MB) from node voltages and unit counts; the unit resistance cancels."""
    i_out = data["vref"] / UNITS_ROUT
    i_b = data["vb"] / UNITS_R0 + (data["vb"] - data["ve1"]) / UNITS_RD + data["ptat"] / UNITS_RP
    return i_out / i_b


def trim(run, vdd, node=TRIM_NODE):
    """The nominal code solved from scratch, then every code: (code, start point, nodes, codes, sweep).

    The code is the sweep's nearest to the target at node, VREFBUF as the trim procedure measures.
    """
    start, nodes = operating_point(run, vdd, NOMINAL_CODE)
    codes, sweep = code_sweep(run, vdd, nodes)
    code, _, _ = measure.pick_code(codes, sweep[node], TARGET_V)
    return code, start, nodes, codes, sweep


def trim_and_drift(run, vdd, step=T_STEP):
    figures, start, _, codes, sweep = drift_at_trim(run, vdd, step)
    return figures, start, codes, sweep


def drift_at_trim(run, vdd, step=T_STEP):
    """The 27 C trim and the drift at its code: (figures, start point, 27 C nodes, codes, sweep)."""
    code, start, nodes, codes, sweep = trim(run, vdd)
    v_trim = float(sweep["vref"][code])
    v_buf = float(sweep["vrefbuf"][code])
    figures = {
        "code": code,
        "vref_error_pct": (v_trim - TARGET_V) / TARGET_V * 100,
        "vrefbuf_error_pct": (v_buf - TARGET_V) / TARGET_V * 100,
    }
    figures.update(drift_at_code(run, vdd, code, v_trim, nodes, step, v_buf))
    return figures, start, nodes, codes, sweep


# the codes either side of the MSB's turn, where a starved switch shows first
MSB_CODES = (31, 32)


def trim_over_temperature(run, vdd, nodes, codes, sweep, step=T_STEP):
    """The code sweep at -40 and 125 C and the drift at codes 31 and 32, against the 27 C sweep.

    Each code sweep starts from the nominal code's point at its temperature, reached in legs from 27 C.
    Figures: steps the wrong way at each end, the worst step against its 27 C size
    times T/T27 (kelvin), the largest switch drop at -40 C and the last code, and
    the box drift at codes 31 and 32, each against its own 27 C value.
    """
    figures = {}
    # the drift at codes 31 and 32; the nominal code's sweep leaves its nodes at -40 and 125 C,
    # where a point from scratch can fail to converge with the buffer's filter and timer
    ends = {}
    for code in MSB_CODES:
        temps, data = temperature_sweep(run, vdd, code, nodes, step, f"temperature_code{code}", f"sweep_code{code}_temperature.txt",
                                        solved=ends if code == NOMINAL_CODE else None)
        v_27 = float(sweep["vref"][list(codes).index(code)])
        figures[f"drift_code{code}_ppm_per_c"] = measure.box_drift_ppm_per_c(temps, data["vref"], v_27, T_LO, T_HI)
    ptat_errors = []
    for temp, end in ((T_LO, "cold"), (T_HI, "hot")):
        if temp not in ends:
            raise measure.MeasurementError(f"no nodes at {temp:g} C from the code {NOMINAL_CODE} sweep")
        codes_t, sweep_t = code_sweep(run, vdd, ends[temp], temp, drops=temp == T_LO)
        steps = measure.trim_steps(codes_t, sweep_t["vref"], TARGET_V)
        figures[f"wrong_steps_{end}"] = steps["wrong_steps"]
        ptat_errors.append(measure.step_ptat_error_pct(codes, sweep["vref"], codes_t, sweep_t["vref"], temp, T_TRIM))
        if temp == T_LO:
            figures["switch_drop_cold_mv"] = max(abs(float(sweep_t[name][0])) for name in DROPS) * 1e3
    figures["step_ptat_error_pct"] = max(ptat_errors)
    return figures


def model_code_figures(codes, vrefs, sweep_code, model_code, target=TARGET_V):
    """Figures of the trim procedure's code against the code sweep's, from the 27 C sweep."""
    codes = np.asarray(codes)
    vrefs = np.asarray(vrefs, dtype=float)
    if codes.ndim != 1 or vrefs.shape != codes.shape or codes.size == 0:
        raise measure.MeasurementError("model code: codes and VREF of one sweep needed")
    if not np.all(np.isfinite(vrefs)):
        raise measure.MeasurementError("model code: VREF not finite in the sweep")
    if not np.array_equal(codes, np.arange(codes.size)):
        raise measure.MeasurementError("model code: the sweep is not codes 0 upwards")
    picked = {}
    for name, code in (("sweep", sweep_code), ("model", model_code)):
        if isinstance(code, bool) or int(code) != code or not 0 <= int(code) < codes.size:
            raise measure.MeasurementError(f"model code: {name} code {code!r} not in the sweep")
        picked[name] = int(code)
    v_model = float(vrefs[picked["model"]])
    return {
        "code": picked["sweep"],
        "vref_error_pct": (float(vrefs[picked["sweep"]]) - target) / target * 100,
        "model_code": picked["model"],
        "model_code_miss": abs(picked["model"] - picked["sweep"]),
        "model_code_error_pct": (v_model - target) / target * 100,
        "model_code_vref_v": v_model,
    }


def drift_at_code(run, vdd, code, v_code, nodes, step=T_STEP, v_buf=None):
    """The temperature sweep at one code; box drift referenced to that code's 27 C VREF.

    With v_buf, that code's 27 C VREFBUF: VREFBUF's box drift against it, and the buffer's
    offset (VREFBUF less VREF) at each temperature, its change over the sweep.
    """
    temps, data = temperature_sweep(run, vdd, code, nodes, step)
    ratio = mirror_ratio(data)
    figures = {
        "drift_ppm_per_c": measure.box_drift_ppm_per_c(temps, data["vref"], v_code, T_LO, T_HI),
        "mirror_ratio_change_pct": (ratio.max() - ratio.min()) / ratio.mean() * 100,
    }
    if v_buf is not None:
        offset = data["vrefbuf"] - data["vref"]
        figures["drift_buf_ppm_per_c"] = measure.box_drift_ppm_per_c(temps, data["vrefbuf"], v_buf, T_LO, T_HI)
        figures["buffer_offset_change_uv"] = float(offset.max() - offset.min()) * 1e6
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
