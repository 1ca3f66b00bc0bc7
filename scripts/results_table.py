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


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    sims = sorted(root.glob("*/spec/*"))
    if not sims:
        print(f"no signoff sim runs under {root}", file=sys.stderr)
        return 1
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
        names = list(dict.fromkeys(name for found in runs.values() for name in found))
        print(f"### {bench.name}\n")
        print("| figure | " + " | ".join(runs) + " |")
        print("|---|" + "---|" * len(runs))
        for name in names:
            cells = [" / ".join(found.get(name, ["—"])) for found in runs.values()]
            print(f"| {name} | " + " | ".join(cells) + " |")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
