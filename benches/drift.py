import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import reference


def main():
    run = reference.Run()
    figures, *_ = reference.trim_and_drift(run, run.vdd)
    reference.report(figures)


if __name__ == "__main__":
    main()
