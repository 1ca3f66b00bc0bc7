#!/usr/bin/env python3
"""Collect the figures of signoff runs (build/signoff/*/spec/BENCH/RUN) into Markdown tables.

Each bench gets one table: a row per figure, a column per run (corner, supply, temperature,
sample). Figures are the 'name = number' lines of each run's command.log (command benches) or
run.log (deck benches); a name printed twice in one run shows both values, and a run that failed shows its
error line.
"""
import collections
import pathlib
import re
import sys

LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^error:\s*(.*)$")


def figures(log):
    found = collections.OrderedDict()
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
        failed = ERROR.match(line.strip())
        if failed:
            found.setdefault("error", []).append(failed.group(1).replace("|", "/")[:200])
    return found


CORNERS = ("tt", "slow_cold", "fast_hot")


def corner_of(run):
    """The corner that a run folder's name begins with (tt, tt_vdd_1.8, slow_cold_sample_3), or 'none' for
    a bench without corners."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            return corner
    return "none"


def cpu_table(seconds):
    """Markdown rows of CPU seconds per bench and corner, from {(bench, run): seconds}, with each bench's
    total and the grand total; a run without cpu_s counts as missing, never as zero."""
    benches = sorted({bench for bench, _ in seconds})
    columns = [c for c in CORNERS + ("none",) if any(corner_of(run) == c for _, run in seconds)]
    lines = ["| bench | " + " | ".join(columns) + " | total |", "|---|" + "---|" * (len(columns) + 1)]
    grand = 0.0
    for bench in benches:
        cells, total = [], 0.0
        for column in columns:
            values = [value for (b, run), value in seconds.items() if b == bench and corner_of(run) == column]
            if not values:
                cells.append("")
            elif any(value is None for value in values):
                cells.append("missing")
            else:
                cells.append(f"{sum(values):,.0f}")
                total += sum(values)
        grand += total
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {total:,.0f} |")
    lines.append("| all | " + " | ".join("" for _ in columns) + f" | {grand:,.0f} |")
    return lines


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    sims = sorted(root.glob("*/spec/*"))
    if not sims:
        print(f"no signoff sim runs under {root}", file=sys.stderr)
        return 1
    seconds = {}
    for bench in sims:
        if not bench.is_dir():
            continue
        runs = {}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log" if (run / "command.log").exists() else run / "run.log"
            if not log.exists():
                print(f"{run}: no log", file=sys.stderr)
                return 1
            runs[run.name] = figures(log)
            if log.name == "command.log":
                found = runs[run.name].get("cpu_s")
                seconds[(bench.name, run.name)] = float(found[-1]) if found else None
        names = list(dict.fromkeys(name for found in runs.values() for name in found))
        print(f"### {bench.name}\n")
        print("| figure | " + " | ".join(runs) + " |")
        print("|---|" + "---|" * len(runs))
        for name in names:
            cells = [" / ".join(found.get(name, ["—"])) for found in runs.values()]
            print(f"| {name} | " + " | ".join(cells) + " |")
        print()
    print("### CPU seconds of the command benches\n")
    print("\n".join(cpu_table(seconds)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
