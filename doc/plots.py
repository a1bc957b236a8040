import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

RUN = os.path.join("build", "signoff", "loubri", "spec")
OUT = os.path.dirname(os.path.abspath(__file__))


def drift():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        temps, data = ngspice.read_wrdata(os.path.join(RUN, "drift", corner, "sweep.txt"), reference.VECTORS)
        axis.plot(temps, data["vref"] * 1e3, marker=".", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF after a 27 C trim, extracted core (drift bench)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "vref_temperature.png"))


def startup():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, temp in (("ff_hot", -40), ("tt", 27), ("ss_cold", 125)):
        for code in (0, 31, 63):
            t, data = ngspice.read_wrdata(os.path.join(RUN, "startup", f"{corner}_temp_{temp}", f"vref_{code}.txt"), ["vref"])
            axis.plot(t * 1e6, data["vref"], label=f"{corner}, {temp} C, code {code}", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("Start-up from a 10 us ramp, extracted core (startup bench)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "startup.png"))


def samples():
    """Each mismatch sample's VREF over temperature after its own trim, from the trim bench."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    folders = sorted(glob.glob(os.path.join(RUN, "trim", "tt_sample_*")), key=lambda f: int(f.rsplit("_", 1)[1]))
    if len(folders) != 20:
        raise SystemExit(f"trim bench: {len(folders)} sample folders, expected 20")
    drifts = []
    for folder in folders:
        temps, data = ngspice.read_wrdata(os.path.join(folder, "sweep.txt"), reference.VECTORS)
        v27 = float(np.interp(27.0, temps, data["vref"]))
        drifts.append(measure.box_drift_ppm_per_c(temps, data["vref"], v27))
        axis.plot(temps, (data["vref"] / v27 - 1) * 1e6, color="tab:blue", alpha=0.5, linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF change from 27 C (ppm)")
    axis.set_title(f"20 mismatch samples after their own trim, tt: {min(drifts):.0f} to {max(drifts):.0f} ppm/C", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "samples.png"))


def noise():
    """Noise spectra at VREF and VREFBUF, typical corner, 27 C, from the noise bench."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    folder = os.path.join(RUN, "noise", "tt_temp_27")
    for name, label in (("vref", "VREF"), ("vrefbuf", "VREFBUF, filter in its run state")):
        freq, data = ngspice.read_wrdata(os.path.join(folder, f"spectrum_{name}.txt"), ["density"])
        axis.loglog(freq, data["density"] * 1e9, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title("Output noise, typical corner, 27 C (noise bench)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "noise.png"))


def startup_buffered():
    """VREF and VREFBUF from the supply ramp to past the timer's release, code 31."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, temp in (("ff_hot", -40), ("tt", 27), ("ss_cold", 125)):
        folder = os.path.join(RUN, "startup", f"{corner}_temp_{temp}")
        t, data = ngspice.read_wrdata(os.path.join(folder, "vrefbuf_31.txt"), ["vrefbuf", "hold", "vdd"])
        line = axis.plot(t * 1e6, data["vrefbuf"], label=f"VREFBUF, {corner}, {temp} C", linewidth=1)[0]
        t_v, vref = ngspice.read_wrdata(os.path.join(folder, "vref_31.txt"), ["vref"])
        axis.plot(t_v * 1e6, vref["vref"], linestyle=":", color=line.get_color(), linewidth=1)
        release = t[np.flatnonzero((data["hold"][:-1] > data["vdd"][:-1] / 2) & (data["hold"][1:] <= data["vdd"][1:] / 2))]
        for instant in release:
            axis.axvline(instant * 1e6, color=line.get_color(), alpha=0.4, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Start-up at VREFBUF (solid), VREF (dotted), timer release (bar), code 31, 10 pF", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "startup_vrefbuf.png"))


def psrr():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        for temp in (-40, 125):
            f, data = ngspice.read_wrdata(os.path.join(RUN, "psrr", f"{corner}_temp_{temp}", "rejection.txt"), ["rejection"])
            axis.semilogx(f, data["rejection"], label=f"{corner}, {temp} C")
    axis.axhline(45, color="k", linewidth=0.8, linestyle=":")
    axis.axhline(35, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection, extracted core (psrr bench)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "psrr.png"))


if __name__ == "__main__":
    drift()
    samples()
    psrr()
    startup()
    noise()
    startup_buffered()
