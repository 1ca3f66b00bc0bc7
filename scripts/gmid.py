#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, and V_BE(T, I) of npn13G2, swept out of ngspice."""
import argparse
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from blockrun import header, spiceinit  # noqa: E402

LENGTHS = [0.5, 1, 2, 4, 8, 16]
TEMPS = [-40, 27, 125]
CURRENTS = [10e-9, 36e-9, 100e-9, 300e-9]


def run(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0:
        sys.exit(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def mos_tables(process, temp, folder):
    rows = []
    for polarity in ("nmos", "pmos"):
        for length in LENGTHS:
            sign = 1 if polarity == "nmos" else -1
            deck = (f"gm/ID sweep\n{header(process, 3.3, temp, 1.2)}"
                    f"Vd d 0 {sign * 0.6}\nVg g 0 0\n"
                    f"XM d g 0 0 sg13_hv_{polarity} w=1u l={length}u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
                    ".control\n"
                    f"dc Vg 0 {sign * 1.6} {sign * 0.01}\n"
                    "let id = abs(i(Vd))\nlet gm = abs(deriv(id))\n"
                    "wrdata table.txt id gm\n.endc\n.end\n")
            run(deck, folder)
            data = np.loadtxt(folder / "table.txt")
            vgs, current, gm = np.abs(data[:, 0]), data[:, 1], data[:, 3]
            for v, i, g in zip(vgs, current, gm):
                if i > 1e-12:
                    rows.append((polarity, length, v, i, g / i))
    return rows


def vbe_table(process, folder):
    rows = []
    for current in CURRENTS:
        deck = (f"V_BE sweep\n{header(process, 3.3, 27, 1.2)}"
                f"I1 0 c {current}\nXQ c c 0 0 npn13G2 Nx=1\n"
                ".control\ndc temp -40 125 5\nwrdata vbe.txt v(c)\n.endc\n.end\n")
        run(deck, folder)
        data = np.loadtxt(folder / "vbe.txt")
        rows += [(current, t, v) for t, v in zip(data[:, 0], data[:, 1])]
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(dir=out) as scratch:
        scratch = pathlib.Path(scratch)
        with open(out / f"mos_{args.process}.csv", "w") as table:
            table.write("temp,device,l_um,vgs,id_per_um,gm_id\n")
            for temp in TEMPS:
                for device, length, vgs, current, gm_id in mos_tables(args.process, temp, scratch):
                    table.write(f"{temp},{device},{length},{vgs:.3f},{current:.4e},{gm_id:.3f}\n")
        with open(out / f"vbe_{args.process}.csv", "w") as table:
            table.write("ic,temp,vbe\n")
            for current, temp, vbe in vbe_table(args.process, scratch):
                table.write(f"{current:.3e},{temp:g},{vbe:.5f}\n")

    vbe = np.loadtxt(out / f"vbe_{args.process}.csv", delimiter=",", skiprows=1)
    for current in CURRENTS:
        rows = vbe[np.isclose(vbe[:, 0], current)]
        at27 = np.interp(27, rows[:, 1], rows[:, 2])
        slope = np.polyfit(rows[:, 1], rows[:, 2], 1)[0]
        print(f"npn13G2 Nx=1 at {current * 1e9:.0f} nA: V_BE(27 C) = {at27:.4f} V, {slope * 1e3:.3f} mV/K")
    print(f"tables in {out}")


if __name__ == "__main__":
    main()
