"""Figures for each bench from the data files its deck leaves in $SIGNOFF_DIR."""
import os
import pathlib
import re
import sys

import numpy as np

from kapseg import measure

EN_RISE = 1e-6


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(path)


def read_wrdata(path, columns):
    """ngspice wrdata output: pairs of (scale, value) columns; returns the scale and the values."""
    if not path.exists():
        raise measure.MeasureError(f"{path.name} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise measure.MeasureError(f"{path.name} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_printed_vector(path, name):
    """A vector written by 'print NAME > file': rows of index, scale and value."""
    if not path.exists():
        raise measure.MeasureError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and re.fullmatch(r"\d+", fields[0]):
            values[int(fields[0])] = float(fields[2])
    if not values or sorted(values) != list(range(len(values))):
        raise measure.MeasureError(f"{path.name} holds no complete vector {name}")
    return np.array([values[k] for k in range(len(values))])


def check_trim(run):
    """The deck's own choice of trim code must be the one this code makes from the same search."""
    vcode = read_printed_vector(run / "trim_search.txt", "vcode")
    if len(vcode) != 16:
        raise measure.MeasureError(f"trim search has {len(vcode)} codes, expected 16")
    log = (run / "run.log").read_text() if (run / "run.log").exists() else ""
    printed = re.findall(r"^trim_code = (\d+)", log, re.M)
    best = measure.choose_trim(np.arange(16), vcode)
    if printed and int(printed[-1]) != best:
        raise measure.MeasureError(f"deck chose code {printed[-1]}, the search gives {best}")
    if not measure.is_monotonic(vcode):
        print("note: trim steps are not monotonic")
    return best


def wake(run):
    time, (vref, ready) = read_wrdata(run / "wake_run.txt", 2)
    t_ready = measure.crossing_time(time, ready, 0.6, rising=True, after=EN_RISE)
    print(f"ready_us = {(t_ready - EN_RISE) * 1e6:.3f}")
    final = t_ready + 100e-6
    print(f"error_at_ready_pct = {measure.settle_error_pct(time, vref, t_ready, final - 2e-6, final):.6g}")
    ramp = run / "wake_ramp.txt"
    if ramp.exists():
        time, (vref, ready) = read_wrdata(ramp, 2)
        t_ready = measure.crossing_time(time, ready, 0.6, rising=True, after=0.0)
        print(f"ramp_ready_us = {t_ready * 1e6:.3f}")
        final = t_ready + 100e-6
        print(f"error_at_ready_pct = {measure.settle_error_pct(time, vref, t_ready, final - 2e-6, final):.6g}")


def tc(run):
    temps, (vref,) = read_wrdata(run / "tc_sweep.txt", 1)
    print(f"tc_ppm = {measure.box_tc_ppm(temps, vref):.3f}")


def line(run):
    supplies, (vref,) = read_wrdata(run / "line_sweep.txt", 1)
    print(f"reg_pct_per_v = {measure.line_regulation_pct_per_v(supplies, vref):.4f}")


def current(run, name, scale, unit):
    time, (supply,) = read_wrdata(run / f"{name}_run.txt", 1)
    window = [float(x) for x in (run / f"{name}_window.txt").read_text().split()]
    if len(window) != 2:
        raise measure.MeasureError(f"{name}_window.txt must hold a start and a stop time")
    # the source's branch current is negative while it delivers power
    print(f"avdd_{unit} = {-measure.average(time, supply, *window) * scale:.4f}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m kapseg.post BENCH")
    bench = argv[1]
    run = folder()
    try:
        if bench not in ("spread", "loop"):
            check_trim(run)
        if bench == "wake":
            wake(run)
        elif bench == "tc":
            tc(run)
        elif bench == "line":
            line(run)
        elif bench == "iq":
            current(run, "iq", 1e6, "ua")
        elif bench == "pd":
            current(run, "pd", 1e9, "na")
        elif bench not in ("func", "startup", "spread", "loop"):
            raise measure.MeasureError(f"no post-processing for bench {bench}")
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
