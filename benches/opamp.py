import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

T_LO, T_HI, T_STEP = -40.0, 125.0, 5.0


# REPLICA UNITS
def units(drain, source, count, name):
    """Core mirror units, W=0.5u L=8u, each its own device."""
    return "".join(
        f"X{name}_{k} {drain} GATE {source} VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 "
        "ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
        for k in range(1, count + 1)
    )


def string(top, bottom, count, name):
    """Core resistor units, w=1u l=30u, in series from top to bottom."""
    nodes = [top] + [f"{name.lower()}_{k}" for k in range(1, count)] + [bottom]
    return "".join(
        f"X{name}_{k} {nodes[k - 1]} {nodes[k]} 0 sky130_fd_pr__res_high_po w=1 l=30\n" for k in range(1, count + 1)
    )


def replica_side(drain, source):
    """One degenerated mirror group of the core: 48 units over 10 resistor units."""
    return units(drain, source, 48, f"M{drain}") + string("VDD", source, 10, f"RS{drain}")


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
* PD low through 1 kohm
XAMP VDD 0 INP INN GATE IB PD loubri_opamp
Vpd pdp 0 0
Rpd pdp PD 1k

* REPLICA LOAD
* the core's units: 48 mirror units a side, 10 resistor units under each group
* one side into 20 resistor units closes the loop; two more sides load GATE
{replica_side("P", "SR")}{string("P", "0", 20, "RR")}{replica_side("D1", "SL1")}{string("D1", "0", 20, "RL1")}{replica_side("D2", "SL2")}{string("D2", "0", 20, "RL2")}
* op-amp bias as in the core: ten units over 48 resistor units
{units("IB", "SBIAS", 10, "MBIAS")}{string("VDD", "SBIAS", 48, "RSBIAS")}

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


# a closed loop holds INP within a few mV of INN; a dead replica leaves it near -VBE
LOOP_CLOSED_V = 10e-3


def check_loop_closed(temps, offsets):
    """Fail on any point where the replica loop is not closed."""
    temps, offsets = np.asarray(temps, dtype=float), np.asarray(offsets, dtype=float)
    if temps.size == 0 or temps.size != offsets.size:
        raise SystemExit(f"loop check: {temps.size} temperatures against {offsets.size} offsets")
    open_points = temps[~(np.abs(offsets) < LOOP_CLOSED_V)]
    if open_points.size:
        raise SystemExit(f"replica loop not closed at {open_points.tolist()} C")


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
    check_loop_closed(np.concatenate([[27.0], temps]), np.concatenate([point["offset"], sweep["offset"]]))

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
