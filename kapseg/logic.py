"""Runs the controller's Icarus benches for signoff and prints their counts."""
import pathlib
import re
import shutil
import subprocess
import sys

from kapseg.bench import RunError, folder

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kapseg_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

# each bench, the count its failure lines stand for, and the counts it must print
MAIN = ("kapseg_ctrl_tb", "failures", ("cases", "failures"))
RESET = ("kapseg_ctrl_reset_tb", "unknown_outputs", ("cases", "checks", "unknown_outputs"))

COUNT = re.compile(r"([a-z_]+) = (\d+)")


def parse(text, names, tally):
    """Counts NAMES from a bench's output, and its failure lines. Lines are 'name = integer',
    'case: ...' or 'failure: ...'; TALLY is the count that is non-zero exactly when failure lines
    were printed."""
    counts = {}
    failures = []
    for line in text.splitlines():
        match = COUNT.fullmatch(line)
        if match:
            name, value = match.groups()
            if name not in names:
                raise RunError(f"unknown count: {line}")
            if name in counts:
                raise RunError(f"{name} printed twice")
            counts[name] = int(value)
        elif line.startswith("failure: "):
            failures.append(line[len("failure: "):])
        elif not line.startswith("case: "):
            raise RunError(f"unread line: {line!r}")
    missing = [name for name in names if name not in counts]
    if missing:
        raise RunError(f"no {', '.join(missing)} printed")
    for name in ("cases", "checks"):
        if counts.get(name) == 0:
            raise RunError(f"the bench printed {name} = 0")
    if (counts[tally] > 0) != bool(failures):
        raise RunError(f"{tally} = {counts[tally]} with {len(failures)} failure lines")
    return counts, failures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name} is not installed")
    return path


def run_bench(where, name, sources, names, tally):
    """Compile SOURCES into WHERE/NAME.vvp, run it, and parse what it printed."""
    vvp = where / f"{name}.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    (where / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"iverilog failed on {name}: {result.stderr.strip()}")
    # the simulation is bounded by the bench's own watchdog in simulated time
    result = subprocess.run([tool("vvp"), "-n", str(vvp)], cwd=where, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (where / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise RunError(f"vvp exited {result.returncode} on {name}: {output.strip()[-500:]}")
    return parse(output, names, tally)


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m kapseg.logic [FOLDER]", file=sys.stderr)
        return 2
    try:
        where = pathlib.Path(argv[1]) if len(argv) == 2 else folder()
        where.mkdir(parents=True, exist_ok=True)
        figures = {}
        for name, tally, names in (MAIN, RESET):
            counts, failures = run_bench(where, name, [BENCHES / f"{name}.sv", RTL], names, tally)
            for line in failures:
                print(f"note: {name}: {line}")
            figures[name] = counts
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {figures[MAIN[0]]['failures']}")
    print(f"unknown_outputs = {figures[RESET[0]]['unknown_outputs']}")
    print(f"bench_cases = {figures[MAIN[0]]['cases']}")
    print(f"reset_cases = {figures[RESET[0]]['cases']}")
    print(f"reset_checks = {figures[RESET[0]]['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
