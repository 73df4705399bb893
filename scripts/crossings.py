#!/usr/bin/env python3
# Corner crossings

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/ortdss.toml"
OUT = Path("build/crossings")

# Shortest bench of each block
BLOCKS = (
    ("comparator", "comparator_cm"),
    ("comparator bank with ladder and rail monitor", "threshold"),
    ("power stage", "step"),
    ("power stage at mixed rail tolerances", "mixed"),
    ("whole circuit", "drop"),
)

ROW_LINE = re.compile(r"^row (\S+), (.*)$")


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def configuration():
    """Crossing corners of the crossings configuration and the bench of every row."""
    own = load(CONFIG)
    included = [own["include"]] if isinstance(own["include"], str) else own["include"]
    specs = list(own.get("spec", []))
    locked_corners = set()
    for path in included:
        data = load(path)
        specs += data.get("spec", [])
        for inner in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            inner_data = load(inner)
            specs += inner_data.get("spec", [])
            locked_corners |= {corner["name"] for corner in inner_data.get("corner", [])}
        locked_corners |= {corner["name"] for corner in data.get("corner", [])}
    crossings = [corner for corner in own.get("corner", []) if corner["name"] not in locked_corners]
    bench_of = {spec["name"]: spec["figure"].split(".")[0] for spec in specs}
    return crossings, bench_of


def run_crossing(corner, cores):
    """One signoff sim of every block's bench at one crossing; returns its row lines and exit code."""
    out = OUT / corner
    command = ["signoff", "sim", CONFIG, *[bench for _, bench in BLOCKS], "--corner", corner,
               "-j", str(cores), "--out", str(out)]
    print(f"crossings: {corner}: {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    rows = {}
    for line in process.stdout:
        print(f"crossings: {corner}: {line.rstrip()}", flush=True)
        match = ROW_LINE.match(line.strip())
        if match:
            rows[match.group(1)] = match.group(2)
    return rows, process.wait()


def split_status(text):
    """Status and figure of a signoff row line."""
    status, _, figure = text.partition(": ")
    return status, figure


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def corner_table(crossings):
    lines = ["| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors | VR1 to VR4 (V) |",
             "|---|---|---|---|---|---|"]
    for corner in crossings:
        params = corner.get("params", {})
        rails = ", ".join(f"{params[f'vrail{n}']:g}" for n in range(1, 5))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typ')} | {rails} |")
    return lines


def short_figure(figure):
    """Worst value and unit of a signoff row figure, without the limit and the value count."""
    return figure.split(" (")[0].split(";")[0].strip()


def write_report(path, crossings, results, bench_of, head):
    lines = [
        "# Corner crossings",
        "",
        "The shortest bench of each block is run once at the crossings of the specification's ranges "
        f"that the sign-off corners leave out. These runs are outside CI, on commit {head}, and the "
        "verdicts are the ones that `signoff sim` printed. The comparator and step benches simulate "
        "schematic blocks. The threshold and drop benches simulate the extracted comparator bank, as "
        "every whole-circuit bench of `signoff/ortdss.toml` does, with the power stage as schematic.",
        "",
        "You can repeat the whole set with `make crossings`, which runs at most two simulations at once "
        f"and rewrites this page. The corners are defined in `{CONFIG}`. The step and drop benches take "
        "their rail voltages from the crossing, and the threshold rows are the 3-sigma of 30 fixed-seed "
        "mismatch samples.",
        "",
        "## Crossings",
        "",
        *corner_table(crossings),
        "",
        "## Results",
        "",
        "A block works at a crossing when every row of its bench is met there. Each figure is the worst "
        "value of its row at that crossing.",
        "",
        "| Block | Bench | Crossing | Works | Figures |",
        "|---|---|---|---|---|",
    ]
    failures = []
    for block, bench in BLOCKS:
        for corner in crossings:
            rows, code = results[corner["name"]]
            mine = {name: split_status(text) for name, text in rows.items() if bench_of.get(name) == bench}
            if not mine:
                lines.append(f"| {block} | {bench} | {corner['name']} | no | no row reported, "
                             f"signoff sim exited {code} |")
                failures.append((block, corner["name"], "no row reported"))
                continue
            missed = [name for name, (status, _) in mine.items() if not status.startswith("met")]
            figures = "<br>".join(f"{name} {short_figure(figure)}"
                                  + ("" if status.startswith("met") else f" ({status.split()[0]})")
                                  for name, (status, figure) in mine.items())
            works = "yes" if not missed else "no"
            lines.append(f"| {block} | {bench} | {corner['name']} | {works} | {figures} |")
            failures += [(block, corner["name"], name) for name in missed]
    pairs = len(BLOCKS) * len(crossings)
    broken = len({(block, corner) for block, corner, _ in failures})
    lines += ["", f"{pairs - broken} of {pairs} block and crossing pairs work, and {len(failures)} rows are "
              "missed or not measured."]
    (ROOT / path).write_text("\n".join(lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("-j", "--cores", type=int, default=2)
    args = parser.parse_args()

    crossings, bench_of = configuration()
    if not crossings:
        print(f"crossings: error: {CONFIG} defines no crossing corner", file=sys.stderr)
        return 2
    head = commit()
    print(f"crossings: {len(crossings)} crossings, {len(BLOCKS)} benches each, on {head}", flush=True)

    # Run every crossing in turn
    results = {}
    for index, corner in enumerate(crossings, start=1):
        print(f"crossings: crossing {index} of {len(crossings)}: {corner['name']}", flush=True)
        results[corner["name"]] = run_crossing(corner["name"], args.cores)

    # Write the report
    failures = write_report(args.report, crossings, results, bench_of, head)
    print(f"crossings: wrote {args.report}, {len(failures)} rows missed or not measured", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
