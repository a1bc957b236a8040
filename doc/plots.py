import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import ngspice, reference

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
    for temp in (-40, 27, 125):
        t, data = ngspice.read_wrdata(os.path.join(RUN, "startup", f"tt_temp_{temp}", "vref.txt"), ["vref"])
        axis.plot(t * 1e6, data["vref"], label=f"tt, {temp} C")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("Start-up from a 10 us ramp, extracted core (startup bench)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "startup.png"))


if __name__ == "__main__":
    drift()
    startup()
