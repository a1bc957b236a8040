import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

CODES = (0, 24, 31, 63)


def deck(run, temp):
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
wrdata window_{code}.txt ptat dba idd
alter Vprobe ac = 1
alter Iprobe ac = 0
ac dec 20 10 100meg
wrdata voltage_{code}.txt v(gate) i(Vprobe)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 10 100meg
wrdata current_{code}.txt v(gate) i(Vprobe)"""
        )
    return f"""loubri op-amp loop, Tian's probe between the op-amp output and GATE
.include {run.header}
.include {run.netlist}
{reference.loop_top()}
.param vdd = {run.vdd}
.param code = 0
.include {reference.ROOT / 'benches' / 'trim_pins.sp'}

* SUPPLY
Vdd VDD 0 {run.vdd}

* TOP
XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF GDRIVE GATE loubri_loop
* follow-on buffer input
CL VREF 0 0.5p

* PROBE
Vprobe GDRIVE GATE dc 0 ac 1
Iprobe 0 GATE dc 0 ac 0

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
    path = run.folder / "loop.sp"
    path.write_text(deck(run, temp))
    ngspice.run(path, run.folder)
    for code in CODES:
        reference.check_window_file(run.folder / f"window_{code}.txt", temp)

        freq, voltage = ngspice.read_wrdata(run.folder / f"voltage_{code}.txt", ["v", "i"], complex_values=True)
        freq_i, current = ngspice.read_wrdata(run.folder / f"current_{code}.txt", ["v", "i"], complex_values=True)
        if freq.size != freq_i.size or not (freq == freq_i).all():
            raise SystemExit(f"code {code}: the probe runs have different frequencies")
        gain = measure.loop_gain_tian(voltage["v"], voltage["i"], current["v"], current["i"])
        margin, crossover, gain_margin = measure.loop_margins(freq.real, gain)

        print(f"phase_margin_deg = {margin:.4g}")
        print(f"crossover_hz = {crossover:.4g}")
        print(f"code{code}_phase_margin_deg = {margin:.4g}")
        if gain_margin is not None:
            print(f"gain_margin_db = {gain_margin:.4g}")


if __name__ == "__main__":
    main()
