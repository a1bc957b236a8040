import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference

CODES = (0, 24, 31, 63)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    for code in CODES:
        reference.check_window_file(os.path.join(folder, f"window_{code}.txt"), temp)

        freq, voltage = ngspice.read_wrdata(os.path.join(folder, f"voltage_{code}.txt"), ["v", "i"], complex_values=True)
        freq_i, current = ngspice.read_wrdata(os.path.join(folder, f"current_{code}.txt"), ["v", "i"], complex_values=True)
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
