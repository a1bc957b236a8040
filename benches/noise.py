import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import measure, ngspice, reference


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    reference.check_window_file(os.path.join(folder, "window.txt"), temp)
    _, data = ngspice.read_wrdata(os.path.join(folder, "unit.txt"), ["density", "r"])
    ratio = measure.thermal_noise_ratio(data["density"][0], data["r"][0], temp)
    print(f"unit_ohm = {data['r'][0]:.6g}")
    print(f"unit_4ktr_ratio = {ratio:.6g}")


if __name__ == "__main__":
    main()
