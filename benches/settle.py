import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference


def settle(folder, name, t_start, settled_from):
    """Settling of VREF within 1% of its value over the last stretch of the record."""
    t, data = ngspice.read_wrdata(os.path.join(folder, f"{name}.txt"), ["vref"])
    tail = t >= settled_from
    if not tail.any():
        raise SystemExit(f"{name}: record ends before {settled_from}")
    final = float(np.mean(data["vref"][tail]))
    # the first transient sample is just after zero
    start = max(t_start, float(t[0]))
    return measure.settle_time(t, data["vref"], final, tol=0.01, t_start=start) + start - t_start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figure", default="settle_us")
    parser.add_argument("--case", action="append", default=[], help="wave:window:t_start:settled_from")
    args = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    for case in args.case:
        wave, window_file, t_start, settled_from = case.split(":")
        reference.check_window_file(os.path.join(folder, f"{window_file}.txt"), temp, float(settled_from))
        seconds = settle(folder, wave, float(t_start), float(settled_from))
        print(f"{args.figure} = {seconds * 1e6:.4g}")


if __name__ == "__main__":
    main()
