import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import reference


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="window.txt")
    parser.add_argument("--after", type=float, default=None, help="only points at or after this x")
    args = parser.parse_args()

    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    points = reference.check_window_file(os.path.join(folder, args.file), temp, args.after)
    print(f"window_points = {points}")


if __name__ == "__main__":
    main()
