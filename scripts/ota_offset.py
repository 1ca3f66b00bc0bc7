#!/usr/bin/env python3
"""The OTA's systematic input offset (benches/blocks/ota_offset.sp) at 18 points: three process
crossings, two supplies and three temperatures, two ngspice runs at a time."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CROSSINGS = ["tt", "slow_cold", "fast_hot"]
SUPPLIES = [1.8, 3.6]
TEMPS = [-40, 45, 125]


def point(crossing, vdd, temp, tag, ip):
    command = [sys.executable, str(ROOT / "scripts/blockrun.py"), str(ROOT / "benches/blocks/ota_offset.sp"),
               crossing, "--vdd", str(vdd), "--temp", str(temp), "--tag", tag]
    if ip:
        command += ["--ip", ip]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    if result.returncode != 0 or "offset_uv" not in figures:
        return crossing, vdd, temp, None
    return crossing, vdd, temp, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tag", default="")
    parser.add_argument("--ip", help="another folder of cells, for a trial variant")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    points = [(c, v, t) for c in CROSSINGS for v in SUPPLIES for t in TEMPS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda p: point(*p, args.tag, args.ip), points))
    print("| Crossing | AVDD | Temperature | TAPB - VBT | drift, last 10 us | D - OTA |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for crossing, vdd, temp, figures in results:
        if figures is None:
            print(f"| {crossing} | {vdd:g} V | {temp:g} C | failed | | |")
            worst = float("inf")
            continue
        offset = float(figures["offset_uv"])
        worst = max(worst, abs(offset))
        print(f"| {crossing} | {vdd:g} V | {temp:g} C | {offset:+.1f} uV | {float(figures['offset_drift_uv']):+.2f} uV "
              f"| {float(figures['d_minus_ota_v']) * 1e3:+.0f} mV |")
    print(f"worst_offset_uv = {worst:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
