import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

T_LO, T_HI, T_STEP = -40.0, 125.0, 5.0


def deck(run, control):
    return f"""loubri op-amp on a replica load
.include {run.header}
.include {run.netlist}

* SUPPLY
Vdd VDD 0 {run.vdd}

* INPUT COMMON MODE
* a core pnp at Q2's current: the inputs sit at VBE2 at every temperature
Icm 0 INN 1.4u
XQCM 0 0 INN sky130_fd_pr__pnp_05v5_W3p40L3p40

* AMPLIFIER
XAMP VDD 0 INP INN GATE IB loubri_opamp

* REPLICA LOAD
* one mirror side into 20 resistor units closes the loop; two more sides load GATE
XMR P GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=8 nf=48 ad=6.96 as=6.96 pd=75.8 ps=75.8
{''.join(f"XRR{k} {'P' if k == 1 else f'r{k - 1}'} {'0' if k == 20 else f'r{k}'} 0 sky130_fd_pr__res_high_po w=1 l=30{chr(10)}" for k in range(1, 21))}
XML1 D1 GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=8 nf=48 ad=6.96 as=6.96 pd=75.8 ps=75.8
XML2 D2 GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=8 nf=48 ad=6.96 as=6.96 pd=75.8 ps=75.8
XRL1 D1 0 0 sky130_fd_pr__res_high_po w=1 l=600
XRL2 D2 0 0 sky130_fd_pr__res_high_po w=1 l=600
* op-amp bias as in the core
XMBIAS IB GATE SB VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
XRS VDD SB 0 sky130_fd_pr__res_high_po w=1 l=122

* LOOP
* DC through the inductor, AC drive at INP for the open-loop gain
Lbreak P INP 1meg
Cdrive INP drive 1
Vdrive drive 0 dc 0 ac 1

.option reltol=1e-5
.control
set num_threads=1
{control}
.endc
.end
"""


SAVE = (
    "let offset = v(inp) - v(inn)\nlet vds_pair = min(v(xamp.x), v(xamp.d1)) - v(xamp.tail)\n"
    "let vtail = v(xamp.tail)\nlet vout = v(gate)\n"
)


def main():
    run = reference.Run()
    control = "\n".join(
        [
            "set temp=27",
            "op",
            SAVE + "wrdata point.txt offset vds_pair vtail vout",
            "ac dec 10 1 10meg",
            "let gain = v(gate) / v(inp)",
            "wrdata gain.txt gain",
            f"dc temp {T_LO} {T_HI} {T_STEP}",
            SAVE + "wrdata sweep.txt offset vds_pair vtail vout",
        ]
    )
    path = run.folder / "opamp.sp"
    path.write_text(deck(run, control))
    ngspice.run(path, run.folder)

    names = ["offset", "vds_pair", "vtail", "vout"]
    _, point = ngspice.read_wrdata(run.folder / "point.txt", names)
    freq, response = ngspice.read_wrdata(run.folder / "gain.txt", ["gain"], complex_values=True)
    temps, sweep = ngspice.read_wrdata(run.folder / "sweep.txt", names)
    expected = np.arange(T_LO, T_HI + T_STEP / 2, T_STEP)
    if temps.size != expected.size or not np.allclose(temps, expected):
        raise SystemExit(f"temperature sweep gave {temps.tolist()}")

    # pair VDS against four thermal voltages plus 50 mV
    needed = 4 * measure.K_OVER_Q * (temps + measure.KELVIN_OFFSET) + 0.05
    print(f"offset_27_uv = {point['offset'][0] * 1e6:.4g}")
    print(f"offset_change_uv = {(sweep['offset'].max() - sweep['offset'].min()) * 1e6:.4g}")
    print(f"dc_gain_db = {20 * np.log10(abs(response['gain'][0])):.4g}")
    print(f"pair_vds_margin_mv = {(sweep['vds_pair'] - needed).min() * 1e3:.4g}")
    print(f"tail_vds_mv = {sweep['vtail'].min() * 1e3:.4g}")
    print(f"gate_range_v = {sweep['vout'].min():.4g}")


if __name__ == "__main__":
    main()
