#!/usr/bin/env python3
"""Core-only temperature sweep: benches/blocks/core_tc.sp at each temperature, units held off."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kapseg import measure  # noqa: E402

TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]


def one(crossing, code, temp):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "blockrun.py"), str(ROOT / "benches/blocks/core_tc.sp"),
                             crossing, "--temp", str(temp), "--param", f"code={code}", "--tag", f"_code{code}"],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    names = ["vref_v"] + [f"c{k}_v" for k in range(1, 7)]
    if result.returncode != 0 or any(name not in figures for name in names):
        raise RuntimeError(f"core_tc {crossing} code {code} at {temp} C failed: {result.stderr.strip()[:300]}")
    return [float(figures[name]) for name in names]


def bow(temps, values):
    """Deviation from the straight line through the two ends, largest above and below, in V."""
    slope = (values[-1] - values[0]) / (temps[-1] - temps[0])
    deviation = [v - (values[0] + slope * (t - temps[0])) for t, v in zip(temps, values)]
    return slope, max(deviation), min(deviation)


def switching(temps, levels, vdd):
    """Temperatures where a comparator output crosses AVDD/2, by linear interpolation between points."""
    found = []
    for k in range(1, len(temps)):
        a, b = levels[k - 1] - vdd / 2, levels[k] - vdd / 2
        if a * b < 0:
            found.append(temps[k - 1] + (temps[k] - temps[k - 1]) * a / (a - b))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossing")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--vdd", type=float, required=True, help="the crossing's AVDD, for the comparator level")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda t: one(args.crossing, args.code, t), TEMPS))
    vrefs = [row[0] for row in rows]
    slope, above, below = bow(TEMPS, vrefs)
    print(f"# core_tc {args.crossing}, code {args.code}, units off (schematic)")
    for temp, row in zip(TEMPS, rows):
        word = "".join("1" if level > args.vdd / 2 else "0" for level in row[1:])
        print(f"{temp:5d} C  VREF {row[0]:.6f} V  C1..C6 {word}")
    print(f"vref_27c_v = {vrefs[TEMPS.index(27)]:.6f}")
    print(f"slope_uv_per_k = {slope * 1e6:.2f}")
    print(f"bow_above_mv = {above * 1e3:.3f}")
    print(f"bow_below_mv = {below * 1e3:.3f}")
    print(f"box_tc_ppm = {measure.box_tc_ppm(TEMPS, vrefs):.2f}")
    for k in range(6):
        temps = switching(TEMPS, [row[k + 1] for row in rows], args.vdd)
        print(f"c{k + 1}_switch_c = {' '.join(f'{t:.1f}' for t in temps) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
