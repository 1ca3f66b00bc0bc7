#!/usr/bin/env python3
"""Spread of VREF and the OTA's input offset with mismatch on one group of devices alone."""
import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/blocks/spread_core.sp"
DEVICES = re.compile(r"\s(sg13_hv_[np]mos|npn13G2|rppd|rhigh|cap_cmim)(\s|$)")

# groups by cell and instance name
GROUPS = {
    "npn": r"bgr_core:XQ",
    "pair": r"bgr_core:XMP[AB]$",
    "sinks": r"bgr_core:XMS[AB]$",
    "loads": r"bgr_core:XML[AB]$",
    "ota_rest": r"bgr_core:XM(TAIL|TC|TD|BP|BD|CA|CB|2P|2N)$",
    "mirror": r"bgr_core:XM(1|2|3A|3B)$",
    "resistors": r"(bgr_core:XR|ladder:XR)",
}


def without_mismatch(text, cell, keep):
    """TEXT of one cell's file with mm_ok=0 on every device instance whose 'cell:name' KEEP does not match."""
    lines = []
    for line in text.splitlines():
        name = re.match(r"(X\S+)\s", line)
        if name and DEVICES.search(line) and not keep.search(f"{cell}:{name.group(1)}"):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(output):
    vref = re.search(r"^vref_v\s*=\s*(\S+)", output, re.M)
    offset = re.search(r"^offset_mv = (\S+)", output, re.M)
    if vref is None or offset is None:
        raise RuntimeError("the deck printed no vref_v or offset_mv")
    return float(vref.group(1)), float(offset.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("group", choices=sorted(GROUPS))
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    keep = re.compile(GROUPS[arguments.group])
    cells = ROOT / "build/spread_shares" / arguments.group
    shutil.rmtree(cells, ignore_errors=True)
    cells.mkdir(parents=True)
    for path in (ROOT / "ip").glob("*.spice"):
        (cells / path.name).write_text(without_mismatch(path.read_text(), path.stem, keep))

    def one(seed):
        result = subprocess.run([sys.executable, "scripts/blockrun.py", str(DECK), "tt", "--ip", str(cells),
                                 "--mismatch", "--seed", str(seed), "--tag", f"_{arguments.group}_{seed}"],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"seed {seed}: {result.stderr.strip()}")
        return figures(result.stdout)

    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, range(1, arguments.seeds + 1)))
    vref = np.array([r[0] for r in results])
    offset = np.array([r[1] for r in results])
    print(f"{arguments.group}: {arguments.seeds} seeds, sigma/mean {np.std(vref, ddof=1) / np.mean(vref) * 100:.3f} %, "
          f"OTA input offset sigma {np.std(offset, ddof=1):.3f} mV, mean {np.mean(offset):.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
