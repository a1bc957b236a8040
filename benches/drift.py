import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import reference


def main():
    run = reference.Run()
    figures, _, nodes, codes, sweep = reference.drift_at_trim(run, run.vdd)
    figures.update(reference.trim_over_temperature(run, run.vdd, nodes, codes, sweep))
    reference.report(figures)


if __name__ == "__main__":
    main()
