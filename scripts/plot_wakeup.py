#!/usr/bin/env python3
"""Plot VREF and READY of the func run (wrdata columns: time, VREF, time, READY)."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_wakeup.py FUNC_WRDATA OUT_PNG [RUN]", file=sys.stderr)
        return 2
    run = argv[3] if len(argv) == 4 else "extracted core, signoff sim func"
    data = np.loadtxt(argv[1], ndmin=2)
    if data.shape[1] != 4:
        print(f"{argv[1]}: expected 4 columns of wrdata, found {data.shape[1]}", file=sys.stderr)
        return 1
    time_us = data[:, 0] * 1e6
    vref, ready = data[:, 1], data[:, 3]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=[3, 1])
    top.plot(time_us, vref, color="tab:blue")
    top.set_ylabel("VREF (V)")
    top.set_ylim(0.9, 1.1)
    top.grid(True, alpha=0.3)
    bottom.plot(time_us, ready, color="tab:green")
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (µs); EN rises at 1 µs, falls at 100 µs, rises at 120 µs")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Kapseg wake-up, tt, 3.3 V, 27 °C, 2 pF ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
