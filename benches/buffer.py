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


# KICK BENCH
KICKS = (20e-6, 30e-6, 40e-6)
KICK_TOL = 1e-4


def kick():
    worst = []
    for load in LOADS:
        t, data = ngspice.read_wrdata(path(f"kick_{load}.txt"), ["out"])
        times = buffer.kick_recovery(t, data["out"], KICKS, lead=1e-6, tol=KICK_TOL)
        dip = min(float(np.min(data["out"][(t >= k) & (t < k + 1e-6)])) for k in KICKS)
        print(f"kick_{load}p_us = {max(times) * 1e6:.4g}")
        print(f"kick_dip_{load}p_mv = {(0.75 - dip) * 1e3:.4g}")
        worst.append(max(times))
    print(f"kick_us = {max(worst) * 1e6:.4g}")


# START-UP BENCH
# the settled value is the mean over the last stretch of the record
SETTLED_SPAN = 20e-6


def startup():
    worst = []
    for load in LOADS:
        t, data = ngspice.read_wrdata(path(f"startup_{load}.txt"), ["out", "hold", "vref", "vdd"])
        tail = t >= t[-1] - SETTLED_SPAN
        final = float(np.mean(data["out"][tail]))
        if not 0.7 < final < 0.8:
            raise SystemExit(f"{load} pF: VREFBUF settles at {final!r} V, not near 0.75 V")
        settle = measure.settle_time(t, data["out"], final, tol=0.01, t_start=float(t[0])) + float(t[0])
        # the hold ends when HOLD falls through half the supply
        level = float(np.mean(data["vdd"][tail])) / 2
        release = buffer.crossing(t, data["hold"], level, rising=False, after=10e-6)
        after = measure.settle_time(t, data["out"], final, tol=1e-4, t_start=release)
        print(f"settle_{load}p_us = {settle * 1e6:.4g}")
        print(f"release_{load}p_us = {release * 1e6:.4g}")
        print(f"settle_fine_{load}p_us = {after * 1e6:.4g}")
        worst.append(settle)
    print(f"settle_us = {max(worst) * 1e6:.4g}")


# NOISE BENCH
def noise():
    for state, high in (("run", False), ("hold", True)):
        _, data = ngspice.read_wrdata(path(f"state_{state}.txt"), [f"hold_{state}", f"vdd_{state}"])
        hold, vdd = data[f"hold_{state}"][0], data[f"vdd_{state}"][0]
        if (hold > vdd / 2) != high:
            raise SystemExit(f"{state} state: HOLD at {hold:.3g} V with VDD at {vdd:.3g} V")
    freq, own = ngspice.read_wrdata(path("noise_own.txt"), ["n"])
    freq_t, transfer = ngspice.read_wrdata(path("transfer.txt"), ["h"], complex_values=True)
    gain = np.interp(np.log10(freq), np.log10(freq_t.real), np.abs(transfer["h"]))
    core = buffer.core_noise_density(freq) * gain
    total = np.sqrt(own["n"] ** 2 + core**2)
    for name, density in (("own", own["n"]), ("total", total)):
        print(f"noise_{name}_10_100k_uv = {buffer.integrate_rms(freq, density, 10, 100e3) * 1e6:.4g}")
        print(f"noise_{name}_1k_100k_uv = {buffer.integrate_rms(freq, density, 1e3, 100e3) * 1e6:.4g}")
    _, current = ngspice.read_wrdata(path("input.txt"), ["i"], complex_values=True)
    print(f"input_cap_pf = {abs(current['i'][0].imag) / (2 * np.pi * 10e3) * 1e12:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["ac", "kick", "startup", "noise"])
    args = parser.parse_args()
    {"ac": ac, "kick": kick, "startup": startup, "noise": noise}[args.bench]()


if __name__ == "__main__":
    main()
