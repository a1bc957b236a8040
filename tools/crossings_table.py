import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\w+=[-+0-9.eE]+(\.\.[-+0-9.eE]+)?$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
JUDGED = re.compile(r"^(?P<value>[-+0-9.eE]+) ?(?P<unit>[^(]*?) \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
# measured: a row with no limit, printed
STATUSES = ("met", "missed", "not measured", "measured")


# LOG
def read_log(path, corner, benches):
    """Runs and rows of one `signoff sim` log at one corner."""
    if not path.exists():
        raise SystemExit(f"{path}: missing")
    run = re.compile(rf"^(?P<bench>\w+) (?P<where>{re.escape(corner)}(?: \S+=\S+)*): (?P<text>.*)$")
    runs, rows, closing = [], [], None
    for line in path.read_text().splitlines():
        if line.startswith("Not a sign-off."):
            closing = line
        elif match := ROW.match(line):
            rows.append(row_entry(match, path))
        elif match := run.match(line):
            figures = match["text"].split(", ")
            stopped = not all(FIGURE.match(figure) for figure in figures)
            runs.append(
                {
                    "bench": match["bench"],
                    "where": match["where"],
                    "stopped": stopped,
                    "text": match["text"] if stopped else ", ".join(figures),
                }
            )
    if closing is None:
        raise SystemExit(f"{path}: no closing line, the run did not finish")
    missing = [bench for bench in benches if not any(r["bench"] == bench for r in runs)]
    if missing:
        raise SystemExit(f"{path}: no run of {', '.join(missing)}")
    if not rows:
        raise SystemExit(f"{path}: no row was judged")
    return runs, rows, closing


def row_entry(match, path):
    status = next((s for s in STATUSES if match["status"].startswith(s)), None)
    if status is None:
        raise SystemExit(f"{path}: unknown status {match['status']!r} of row {match['name']}")
    entry = {"name": match["name"], "status": status, "text": match["rest"]}
    judged = JUDGED.match(match["rest"])
    if status != "not measured":
        if judged is None:
            raise SystemExit(f"{path}: unparsed row line for {match['name']}: {match['rest']!r}")
        entry.update(judged.groupdict())
    return entry


# TABLE
def cell(entry):
    if entry is None:
        return ""
    if entry["status"] == "not measured":
        return "no value"
    word = {"met": "met", "measured": "printed"}.get(entry["status"], "**missed**")
    where = entry["where"].split(" ", 1)
    at = f" at {where[1]}" if len(where) > 1 else ""
    return f"{entry['value']} {entry['unit']}{at}, {word}".replace("  ", " ")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def table(config, folder, corners, benches):
    settings = tomllib.loads(Path(config).read_text())
    defined = {corner["name"]: corner for corner in settings.get("corner", [])}
    unknown = [corner for corner in corners if corner not in defined]
    if unknown:
        raise SystemExit(f"{config}: no corner {', '.join(unknown)}")

    logs = {corner: read_log(Path(folder) / f"{corner}.log", corner, benches) for corner in corners}
    lines = [
        "# Corner crossings",
        "",
        f"`make crossings` on {datetime.date.today().isoformat()}, commit {commit()}: "
        f"`signoff sim -j 2 {config} {' '.join(benches)} --corner CORNER --samples 0` at each corner.",
        "",
        "| corner | process | supply | temperature | R and C |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        c = defined[corner]
        lines.append(f"| {corner} | {c['process']} | {c['vdd']} V | {c['temp']} C | {c.get('res', 'typical')} |")
    netlists = {closing.split(";")[0].removeprefix("Not a sign-off. ") for _, _, closing in logs.values()}
    lines += ["", f"Netlists: extracted core; {'; '.join(sorted(netlists))}.", "", "## Rows", ""]

    names = []
    for _, rows, _ in logs.values():
        names += [row["name"] for row in rows if row["name"] not in names]
    lines += ["| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name in names:
        entries = [next((r for r in logs[c][1] if r["name"] == name), None) for c in corners]
        limit = next((e["limit"] for e in entries if e and "limit" in e and e["limit"]), "")
        lines.append(f"| {name} | {limit} | " + " | ".join(cell(e) for e in entries) + " |")

    lines += ["", "## Runs", "", "| bench | run | figures |", "|---|---|---|"]
    for corner in corners:
        for run in logs[corner][0]:
            text = f"**stopped**: {run['text']}" if run["stopped"] else run["text"]
            lines.append(f"| {run['bench']} | {run['where']} | {text.replace('|', '/')} |")

    stopped = sum(run["stopped"] for runs, _, _ in logs.values() for run in runs)
    missed = sum(row["status"] not in ("met", "measured") for _, rows, _ in logs.values() for row in rows)
    lines += ["", f"{missed} row results missed or without value, {stopped} runs stopped."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    args = parser.parse_args()
    sys.stdout.write(table(args.config, args.folder, args.corners, args.benches))


if __name__ == "__main__":
    main()
