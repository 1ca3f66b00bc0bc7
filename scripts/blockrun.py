#!/usr/bin/env python3
"""Run one block bench at one corner crossing, outside the sign-off configuration."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# process, resistor, capacitor and bipolar sections of the kit's corner libraries
PROCESS = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
           "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
           "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"),
           "sf": ("mos_sf", "res_typ", "cap_typ", "hbt_typ"),
           "fs": ("mos_fs", "res_typ", "cap_typ", "hbt_typ")}

CROSSINGS = {
    "tt": ("tt", 3.3, 27, 1.2),
    "slow_cold": ("ss", 1.8, -40, 1.08),
    "fast_hot": ("ff", 3.6, 125, 1.32),
    "slow_cold_hv": ("ss", 3.6, -40, 1.08),
    "fast_hot_lv": ("ff", 1.8, 125, 1.32),
    "sf_cold_lv": ("sf", 1.8, -40, 1.2),
    "sf_hot_lv": ("sf", 1.8, 125, 1.2),
    "fs_cold_lv": ("fs", 1.8, -40, 1.2),
    "fs_hot_lv": ("fs", 1.8, 125, 1.2),
}


def header(process, vdd, temp, dvdd, seed=1, ipdir=None, mismatch=False, cells=None):
    """Kit header at one crossing, with every cell of IPDIR, or only CELLS (paths) where given."""
    mos, res, cap, hbt = PROCESS[process]
    if mismatch:
        mos, res, hbt = (f"{name}_mismatch" for name in (mos, res, hbt))
    lib = MODELS / "models"
    lines = [f"* {process}, {vdd} V, {temp} C, DVDD {dvdd} V",
             f".lib {lib}/cornerMOSlv.lib {mos}",
             f".lib {lib}/cornerMOShv.lib {mos}",
             f".lib {lib}/cornerRES.lib {res}",
             f".lib {lib}/cornerCAP.lib {cap}",
             f".lib {lib}/cornerHBT.lib {hbt}",
             f".lib {lib}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
             f".option seed={seed}",
             f".temp {temp}",
             f".param vdd={vdd}",
             f".param dvdd={dvdd}"]
    lines.append(f".include {MODELS.parent.parent}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if cells is None:
        cells = sorted(path for path in (ipdir or ROOT / "ip").glob("*.spice") if path.stem != "kapseg")
    for cell in cells:
        lines.append(f".include {cell}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = MODELS / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dvdd", type=float)
    parser.add_argument("--timeout", type=int, default=1800)
    parser.add_argument("--ip", type=pathlib.Path, help="another folder of cells, for a trial variant")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true", help="the kit's mismatch models, drawn from --seed")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a .param after the header, overriding the deck's own")
    args = parser.parse_args()

    process, vdd, temp, dvdd = CROSSINGS[args.crossing]
    vdd = args.vdd if args.vdd is not None else vdd
    temp = args.temp if args.temp is not None else temp
    dvdd = args.dvdd if args.dvdd is not None else dvdd

    deck = pathlib.Path(args.deck).resolve()
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck.read_text())
    lines = text.splitlines(keepends=True)
    run = ROOT / "build/blocks" / deck.stem / f"{args.crossing}_{vdd:g}V_{temp:g}C{args.tag}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit())
    body = "".join(lines[1:])
    for item in args.param:
        name, _, value = item.partition("=")
        body, count = re.subn(rf"^\.param {re.escape(name)}=\S+$", f".param {name}={value}", body, flags=re.M)
        if count != 1:
            print(f"{deck.name} has no single '.param {name}=' line to override", file=sys.stderr)
            return 2
    (run / "run.sp").write_text(lines[0] + header(process, vdd, temp, dvdd, seed=args.seed,
                                                  ipdir=args.ip.resolve() if args.ip else None,
                                                  mismatch=args.mismatch) + body)

    env = dict(os.environ, ROOT=str(ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env, capture_output=True,
                                text=True, timeout=args.timeout)
    except subprocess.TimeoutExpired:
        print(f"{deck.stem} {args.crossing}: timed out after {args.timeout} s", file=sys.stderr)
        return 1
    (run / "run.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if " = " in line and not line.startswith(" ")]
    print(f"# {deck.stem} at {args.crossing} ({process}, {vdd:g} V, {temp:g} C, DVDD {dvdd:g} V) in {run}")
    print("\n".join(figures))
    # "error" as a whole word: a figure such as error_pct is no error
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error\b", line, re.I) or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        print("\n".join(errors) or f"ngspice exited {result.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
