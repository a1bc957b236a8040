import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import buffer, measure, ngspice

LOADS = (10, 100)


def folder():
    return os.environ["SIGNOFF_DIR"]


def path(name):
    return os.path.join(folder(), name)


# AC BENCH
def ac():
    _, op0 = ngspice.read_wrdata(path("op_0.txt"), ["vout", "vin", "idd"])
    _, op10 = ngspice.read_wrdata(path("op_10.txt"), ["vout", "vin", "idd"])
    offset = (op0["vout"][0] - op0["vin"][0]) * 1e6
    print(f"offset_uv = {offset:.4g}")
    print(f"load_regulation_uv = {(op0['vout'][0] - op10['vout'][0]) * 1e6:.4g}")
    margins, dc, hf = [], [], []
    for load in LOADS:
        freq, voltage = ngspice.read_wrdata(path(f"loop_voltage_{load}.txt"), ["v", "i"], complex_values=True)
        freq_i, current = ngspice.read_wrdata(path(f"loop_current_{load}.txt"), ["v", "i"], complex_values=True)
        if freq.size != freq_i.size or not (freq == freq_i).all():
            raise SystemExit(f"{load} pF: the probe runs have different frequencies")
        gain = measure.loop_gain_tian(voltage["v"], voltage["i"], current["v"], current["i"])
        margin, crossover, _ = measure.loop_margins(freq.real, gain)
        print(f"phase_margin_{load}p_deg = {margin:.4g}")
        print(f"crossover_{load}p_hz = {crossover:.4g}")
        print(f"loop_gain_{load}p_db = {20 * np.log10(abs(gain[0])):.4g}")
        margins.append(margin)
        freq_s, supply = ngspice.read_wrdata(path(f"supply_{load}.txt"), ["v"], complex_values=True)
        dc.append(buffer.rejection_db(freq_s.real, supply["v"], 1))
        hf.append(buffer.rejection_db(freq_s.real, supply["v"], 100e3))
        print(f"psrr_dc_{load}p_db = {dc[-1]:.4g}")
        print(f"psrr_100k_{load}p_db = {hf[-1]:.4g}")
    print(f"phase_margin_deg = {min(margins):.4g}")
    print(f"psrr_dc_db = {min(dc):.4g}")
    print(f"psrr_100k_db = {min(hf):.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["ac"])
    args = parser.parse_args()
    {"ac": ac}[args.bench]()


if __name__ == "__main__":
    main()
