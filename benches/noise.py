import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    reference.check_window_file(os.path.join(folder, "window.txt"), temp)
    # the filter ran in its run state: S3 on, S1 and S2 off
    _, state = ngspice.read_wrdata(os.path.join(folder, "state.txt"), ["hold", "vdd"])
    if not state["hold"][0] < state["vdd"][0] / 2:
        raise SystemExit(f"noise: HOLD at {state['hold'][0]:.3g} V with VDD at {state['vdd'][0]:.3g} V, not the run state")
    _, data = ngspice.read_wrdata(os.path.join(folder, "unit.txt"), ["density", "r"])
    ratio = measure.thermal_noise_ratio(data["density"][0], data["r"][0], temp)
    print(f"unit_ohm = {data['r'][0]:.6g}")
    print(f"unit_4ktr_ratio = {ratio:.6g}")


if __name__ == "__main__":
    main()
