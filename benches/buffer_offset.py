import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from loubri import ngspice, reference

TEMPS = (-40, 0, 27, 85, 125)


def deck(run):
    points = "\n".join(
        f"set temp={temp}\nop\nlet offset = v(out) - v(in)\nwrdata offset_{index}.txt offset"
        for index, temp in enumerate(TEMPS)
    )
    return f"""loubri buffer offset against temperature
.include {run.header}
.include {run.netlist}
.include {reference.ROOT / 'benches' / 'buffer_bias.sp'}

* SUPPLY
Vdd VDD 0 {run.vdd}
Vpd PD 0 0
Vpdb PDB 0 {run.vdd}

* INPUT
Vin IN 0 0.75
XBUF VDD 0 IN OUT OUT IB PD loubri_buffer
CL OUT 0 10p

* microvolt figures
.option reltol=1e-6
.control
set num_threads=1
{points}
.endc
.end
"""


def main():
    run = reference.Run()
    path = run.folder / "offset.sp"
    path.write_text(deck(run))
    ngspice.run(path, run.folder)
    offsets = {temp: ngspice.read_point(run.folder / f"offset_{index}.txt", "offset") for index, temp in enumerate(TEMPS)}
    for temp, value in offsets.items():
        print(f"offset_{'m' if temp < 0 else ''}{abs(temp)}_uv = {value * 1e6:.4g}")
    print(f"offset_27_uv = {offsets[27] * 1e6:.4g}")
    print(f"offset_change_uv = {(max(offsets.values()) - min(offsets.values())) * 1e6:.4g}")


if __name__ == "__main__":
    main()
