import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import ngspice, reference

CODES = (0, 24, 31, 63)
# the ADC's reference input, pF
LOADS = (10, 100)


def probe_runs(vprobe, iprobe, node, sweep, voltage_file, current_file):
    """The two AC runs of Tian's probe: the voltage source, then the current source, each alone."""
    return f"""alter {vprobe} ac = 1
alter {iprobe} ac = 0
ac {sweep}
wrdata {voltage_file} v({node}) i({vprobe})
alter {vprobe} ac = 0
alter {iprobe} ac = 1
ac {sweep}
wrdata {current_file} v({node}) i({vprobe})
alter {iprobe} ac = 0"""


def deck(run, temp, nodeset=""):
    """Tian's probe between the op-amp output and GATE, in the top taken from its cell file."""
    runs = []
    for code in CODES:
        runs.append(
            f"""alterparam code = {code}
reset
op
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
wrdata window_{code}.txt ptat dba idd"""
        )
        runs.append(probe_runs("Vprobe", "Iprobe", "gate", "dec 20 10 100meg", f"voltage_{code}.txt", f"current_{code}.txt"))
    # the buffer's loop at the nominal code, with the ADC's 10 and 100 pF
    runs.append("alterparam code = 31\nreset\nop\n* reset restores the deck's sources: the op-amp probe off\nalter Vprobe ac = 0\nalter Iprobe ac = 0")
    for load in LOADS:
        runs.append(f"alter CL = {load}p")
        runs.append(probe_runs("Vbprobe", "Ibprobe", "vrefbuf", "dec 20 0.01 1g", f"buffer_voltage_{load}.txt", f"buffer_current_{load}.txt"))
    return f"""loubri op-amp loop, Tian's probe between the op-amp output and GATE; the buffer's loop
.include {run.header}
.include {run.netlist}
{reference.loop_top()}
.param vdd = {run.vdd}
.param code = 0
.include {reference.ROOT / 'benches' / 'trim_pins.sp'}

* SUPPLY
Vdd VDD 0 {run.vdd}

* TOP
XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF GDRIVE GATE BFB loubri_loop
* the ADC's reference input
CL VREFBUF 0 10p

* START
* every operating point from the nominal code's nodes at this temperature: a point from scratch
* can fail to converge with the buffer's filter and timer when cold
{nodeset}
* PROBES
Vprobe GDRIVE GATE dc 0 ac 1
Iprobe 0 GATE dc 0 ac 0
* from the buffer's output stage to VREFBUF, which carries its feedback wire, the filter and the load
Vbprobe BFB VREFBUF dc 0 ac 0
Ibprobe 0 VREFBUF dc 0 ac 0

* solver: KLU, about half the time of the default one
.option klu

.control
set num_threads=1
set temp={temp}
{chr(10).join(runs)}
.endc
.end
"""


def main():
    run = reference.Run()
    temp = float(os.environ["SIGNOFF_TEMP"])
    _, nodes = reference.operating_point(run, run.vdd, reference.NOMINAL_CODE)
    nodes = reference.nodes_at(run, run.vdd, reference.NOMINAL_CODE, nodes, temp)
    path = run.folder / "loop.sp"
    path.write_text(deck(run, temp, reference.loop_nodeset(nodes)))
    ngspice.run(path, run.folder)
    for code in CODES:
        reference.check_window_file(run.folder / f"window_{code}.txt", temp)
        margin, crossover, gain_margin = reference.probe_margins(run.folder, f"voltage_{code}.txt", f"current_{code}.txt", f"code {code}")
        print(f"phase_margin_deg = {margin:.4g}")
        print(f"crossover_hz = {crossover:.4g}")
        print(f"code{code}_phase_margin_deg = {margin:.4g}")
        if gain_margin is not None:
            print(f"gain_margin_db = {gain_margin:.4g}")
    margins = []
    for load in LOADS:
        margin, crossover, _ = reference.probe_margins(run.folder, f"buffer_voltage_{load}.txt", f"buffer_current_{load}.txt", f"{load} pF")
        print(f"buffer_phase_margin_{load}p_deg = {margin:.4g}")
        print(f"buffer_crossover_{load}p_hz = {crossover:.4g}")
        margins.append(margin)
    print(f"buffer_phase_margin_deg = {min(margins):.4g}")

if __name__ == "__main__":
    main()
