#!/usr/bin/env python3
"""VREF against AVDD at one crossing (benches/blocks/core_supply.sp at each supply), with every branch and
drain-to-bulk current of the core's MOS that moves with it."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


def point(crossing, vdd, temp, tag, ip):
    command = [sys.executable, str(ROOT / "scripts/blockrun.py"), str(ROOT / "benches/blocks/core_supply.sp"),
               crossing, "--vdd", str(vdd), "--temp", str(temp), "--tag", tag] + (["--ip", ip] if ip else [])
    result = subprocess.run(command, capture_output=True, text=True)
    folder = pathlib.Path(re.search(r" in (\S+)", result.stdout).group(1))
    names = (folder / "core_supply.txt").read_text().split("\n")[0].split()
    row = np.loadtxt(folder / "core_supply.txt", skiprows=1)[-1]
    return {name.lower(): value for name, value in zip(names, row) if name != "time"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossing", nargs="?", default="fast_hot")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--vdd", type=float, nargs="+", default=[3.0, 3.6])
    parser.add_argument("--tag", default="")
    parser.add_argument("--ip", help="another folder of cells, for a trial variant")
    args = parser.parse_args()
    points = [point(args.crossing, vdd, args.temp, args.tag, args.ip) for vdd in args.vdd]
    first, last = points[0], points[-1]
    print(f"# {args.crossing} at {args.temp:g} C, AVDD {' '.join(f'{v:g}' for v in args.vdd)} V")
    print("| Quantity | " + " | ".join(f"{v:g} V" for v in args.vdd) + " | change |")
    print("|---|" + "---|" * (len(args.vdd) + 1))
    for name in first:
        change = last[name] - first[name]
        if name.startswith("v("):
            cells = " | ".join(f"{p[name]:.6f} V" for p in points)
            print(f"| {name} | {cells} | {change * 1e3:+.3f} mV |")
        elif abs(change) > 1e-12 or name.endswith("[ids]"):
            cells = " | ".join(f"{abs(p[name]) * 1e9:.4f} nA" for p in points)
            print(f"| {name} | {cells} | {(abs(last[name]) - abs(first[name])) * 1e9:+.4f} nA |")
    offset = [(p["v(xcore.tapb)"] - p["v(vbt)"]) * 1e6 for p in points]
    print("ota_offset_uv = " + " ".join(f"{value:.2f}" for value in offset))
    span = args.vdd[-1] - args.vdd[0]
    print(f"vref_slope_mv = {(last['v(vref)'] - first['v(vref)']) * 1e3:.4f} per {span:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
