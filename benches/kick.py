import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import buffer, measure, ngspice

# the ADC's reference input, pF
LOADS = (10, 100)
# the kicks' instants in the deck: every 10 us from 5 us
KICKS = (5e-6, 15e-6, 25e-6)
# back within 0.01% of the value before the kick
KICK_TOL = 1e-4
# the value before a kick is the mean over this span
LEAD = 1e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    _, state = ngspice.read_wrdata(os.path.join(folder, "state.txt"), ["hold", "vdd"])
    if not state["hold"][0] < state["vdd"][0] / 2:
        raise SystemExit(f"kick: HOLD at {state['hold'][0]:.3g} V with VDD at {state['vdd'][0]:.3g} V, not the run state")
    worst = []
    for load in LOADS:
        t, data = ngspice.read_wrdata(os.path.join(folder, f"kick_{load}.txt"), ["out"])
        times = buffer.kick_recovery(t, data["out"], KICKS, lead=LEAD, tol=KICK_TOL)
        dips = [float(np.min(data["out"][(t >= k) & (t < k + LEAD)])) for k in KICKS]
        before = [float(np.mean(data["out"][(t >= k - LEAD) & (t < k)])) for k in KICKS]
        print(f"kick_{load}p_us = {max(times) * 1e6:.4g}")
        print(f"kick_dip_{load}p_mv = {max(b - d for b, d in zip(before, dips)) * 1e3:.4g}")
        worst.append(max(times))
    print(f"kick_us = {max(worst) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError) as error:
        raise SystemExit(f"kick: {error}")
