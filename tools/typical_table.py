import re
import sys

rows = []
for line in open(sys.argv[1]):
    match = re.match(r"^(\S+) (tt(?: \w+=\S+)*): (.*)$", line.strip())
    if not match:
        raise SystemExit(f"unparsed line: {line.strip()!r}")
    bench, run, figures = match.groups()
    for figure in figures.split(", "):
        name, _, value = figure.partition("=")
        if not value:
            raise SystemExit(f"unparsed figure {figure!r} in {line.strip()!r}")
        rows.append((bench, run, name, value))

width = max(len(f"{b}.{n}") for b, _, n, _ in rows)
run_width = max(len(r) for _, r, _, _ in rows)
print(f"{'figure'.ljust(width)}  {'run'.ljust(run_width)}  value (schematic)")
for bench, run, name, value in rows:
    print(f"{(bench + '.' + name).ljust(width)}  {run.ljust(run_width)}  {value}")
