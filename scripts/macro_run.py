#!/usr/bin/env python3
"""Run one bench of kapseg/bench.py outside the sign-off configuration, at a corner crossing."""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import blockrun  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("crossing", choices=sorted(blockrun.CROSSINGS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true", help="the kit's mismatch models, drawn from --seed")
    parser.add_argument("--core", type=pathlib.Path, help="a netlist of bgr_core to run in place of the extracted one")
    parser.add_argument("--tag", default="", help="added to the run folder's name")
    args = parser.parse_args()

    process, vdd, temp, dvdd = blockrun.CROSSINGS[args.crossing]
    vdd = args.vdd if args.vdd is not None else vdd
    temp = args.temp if args.temp is not None else temp
    tag = (f"_seed{args.seed}" if args.mismatch else "") + args.tag
    # lower case only: ngspice lowercases the controller's path in d_cosim's sim_args
    where = ROOT / "build" / "macro" / args.bench / f"{args.crossing}_{vdd:g}v_{temp:g}c{tag}".lower()
    where.mkdir(parents=True, exist_ok=True)

    # the cells that signoff hands to the benches, from the configuration's library: a drawn cell's own
    # extracted netlist, which `make extraction` writes, and every other cell's schematic
    config = tomllib.loads((ROOT / "signoff" / "kapseg.toml").read_text())
    extracted = {cell["name"]: ROOT / cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    if args.core is not None:
        extracted["bgr_core"] = args.core.resolve()
    cells = [extracted.get(cell, ROOT / config["library"]["schematic"].format(cell=cell))
             for cell in config["library"]["cells"]]
    missing = [str(cell) for cell in cells if not cell.exists()]
    if missing:
        print(f"macro_run: no {', '.join(missing)}; run make extraction first", file=sys.stderr)
        return 2
    (where / "header.spice").write_text(blockrun.header(process, vdd, temp, dvdd, seed=args.seed, cells=[],
                                                        mismatch=args.mismatch))
    (where / "cells.spice").write_text("".join(f".include {cell}\n" for cell in cells))

    env = dict(os.environ, SIGNOFF_HEADER=str(where / "header.spice"), SIGNOFF_NETLIST=str(where / "cells.spice"),
               SIGNOFF_DIR=str(where), SIGNOFF_CORNER=args.crossing, SIGNOFF_PROCESS=process,
               SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED=str(args.seed), SIGNOFF_DVDD=f"{dvdd:g}")
    print(f"# {args.bench} at {args.crossing} ({process}, {vdd:g} V, {temp:g} C"
          f"{f', mismatch seed {args.seed}' if args.mismatch else ''}) in {where}", flush=True)
    # the figures go to the screen and to figures.txt in the run's folder
    result = subprocess.run([sys.executable, "-m", "kapseg.bench", args.bench], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, text=True)
    print(result.stdout, end="")
    (where / "figures.txt").write_text(result.stdout + f"exit = {result.returncode}\n")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
