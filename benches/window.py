import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice

# design supply current: the window allows twice this
IDD_NOMINAL = 22e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="window.txt")
    parser.add_argument("--after", type=float, default=None, help="only points at or after this x")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    temp = float(os.environ["SIGNOFF_TEMP"])
    x, data = ngspice.read_wrdata(os.path.join(folder, args.file), ["ptat", "dba", "idd"])
    keep = x >= args.after if args.after is not None else x == x
    if not keep.any():
        raise SystemExit(f"window: no point at or after {args.after}")
    faults = measure.window_faults(temp, data["ptat"][keep], data["dba"][keep], data["idd"][keep], IDD_NOMINAL)
    if faults:
        print("\n".join(faults[:20]))
        raise SystemExit(f"window: {len(faults)} faults, reference outside its normal state")
    print(f"window_points = {int(keep.sum())}")


if __name__ == "__main__":
    main()
