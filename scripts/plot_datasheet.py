#!/usr/bin/env python3
"""The datasheet's curves from a sign-off run's bench folders and the model's 1 K sweeps: VREF against
temperature, VREF against AVDD and the spread's histogram."""
import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SUPPLY_COLUMNS = {1.8: 1, 2.4: 2, 3.0: 3, 3.3: 4, 3.6: 5}


class PlotError(RuntimeError):
    pass


def figures(path):
    """Every 'name = number' line of a bench's command.log, each name to its list of values."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M):
        if not re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", value):
            raise PlotError(f"{path}: unread value {name} = {value}")
        found.setdefault(name, []).append(float(value))
    return found


def tc_points(spec, corner, vdd):
    """Temperatures and VREF of the tc bench's run at CORNER and VDD."""
    folder = spec / "tc" / (corner if corner == "tt" and vdd == 3.3 else f"{corner}_vdd_{vdd:g}")
    points = []
    for name, values in figures(folder / "command.log").items():
        match = re.fullmatch(r"vref_at_(m?)(\d+)c_v", name)
        if match:
            points.append(((-1 if match.group(1) else 1) * int(match.group(2)), values[-1]))
    if len(points) < 2:
        raise PlotError(f"{folder}: no VREF points")
    return np.array(sorted(points)).T


def model_sweep(sweeps, corner, vdd):
    path = sweeps / f"sweep_{corner}.csv"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    return data[:, 0], data[:, SUPPLY_COLUMNS[vdd]]


def plot_tc(spec, sweeps, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, vdd in zip(axes, (1.8, 3.6)):
        for corner in CORNERS:
            temps, vref = model_sweep(sweeps, corner, vdd)
            axis.plot(temps, vref * 1e3, color=COLORS[corner], lw=1, label=f"{corner}, model")
            points = tc_points(spec, corner, vdd)
            axis.plot(points[0], points[1] * 1e3, "o", ms=3.5, color=COLORS[corner], label=f"{corner}, transistors")
        axis.set_title(f"AVDD {vdd:g} V", fontsize=9)
        axis.set_xlabel("temperature (°C)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VREF (mV)")
    axes[1].legend(fontsize=7, ncol=2)
    figure.suptitle("VREF after the 27 °C trim: extracted core (points), fitted model (lines)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_line(spec, out):
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        found = figures(spec / "line" / corner / "command.log")
        supplies = [1.8, 2.4, 3.0, 3.6]
        values = [found.get(f"vref_at_{int(round(v * 10))}dv_v", [None])[-1] for v in supplies]
        if None in values:
            raise PlotError(f"line at {corner}: a supply's VREF is missing")
        axis.plot(supplies, np.array(values) * 1e3, "o-", color=COLORS[corner], label=corner)
    axis.set_xlabel("AVDD (V)")
    axis.set_ylabel("VREF (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("VREF against AVDD at each corner's temperature (extracted core)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_spread(spec, out):
    values = []
    for folder in sorted((spec / "spread").glob("tt_sample_*")):
        values.append(figures(folder / "command.log")["vref_v"][-1])
    if len(values) < 10:
        raise PlotError(f"{len(values)} spread samples, fewer than ten")
    values = np.array(values)
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    axis.hist(values * 1e3, bins=12, color="tab:blue", alpha=0.8)
    axis.set_xlabel("VREF at code 8, before trim (mV)")
    axis.set_ylabel("parts")
    sigma = values.std(ddof=1) / values.mean() * 100
    axis.set_title(f"{values.size} mismatch seeds, tt, 27 °C: sigma/mean {sigma:.2f} % (extracted core)", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=pathlib.Path, help="the sign-off run's spec folder, build/signoff/kapseg/spec")
    parser.add_argument("sweeps", type=pathlib.Path, help="the model's sweeps, build/model_sweeps")
    parser.add_argument("out", type=pathlib.Path, help="folder of the PNG files")
    args = parser.parse_args()
    try:
        plot_tc(args.spec, args.sweeps, args.out / "datasheet_tc.png")
        plot_line(args.spec, args.out / "datasheet_line.png")
        plot_spread(args.spec, args.out / "datasheet_spread.png")
    except (PlotError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
