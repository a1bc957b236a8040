import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import ngspice, reference


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="window.txt")
    parser.add_argument("--after", type=float, default=None, help="only points at or after this x")
    args = parser.parse_args()

    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    x, data = ngspice.read_wrdata(os.path.join(folder, args.file), ["ptat", "dba", "idd"])
    keep = x >= args.after if args.after is not None else np.ones(x.size, dtype=bool)
    if not keep.any():
        raise SystemExit(f"window: no point at or after {args.after}")
    reference.check_window(np.full(keep.sum(), temp), {key: values[keep] for key, values in data.items()}, args.file)
    print(f"window_points = {int(keep.sum())}")


if __name__ == "__main__":
    main()
