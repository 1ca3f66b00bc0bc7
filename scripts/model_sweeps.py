#!/usr/bin/env python3
"""The fitted model's long sweeps: VREF from -40 to 125 C in 1 K steps at each corner and supply, and the
spread and the trimmed TC over many mismatch samples drawn from block runs on mismatch seeds."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kapseg import fit, measure  # noqa: E402

OUT = ROOT / "build" / "model_sweeps"
SUPPLIES = (1.8, 2.4, 3.0, 3.3, 3.6)
DVDD = 1.2
SEED_TEMPS = (-40, 27, 125)
TRIM_CODES = (0, 8, 15)


class SweepError(RuntimeError):
    pass


def read_params(path):
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", line.strip())
        if match is None:
            raise SweepError(f"{path}:{number}: unread line {line!r}")
        params[match.group(1)] = float(match.group(2))
    if "gain_vbe" not in params or "tup6" not in params:
        raise SweepError(f"{path} holds no fitted model")
    return params


def compile_model():
    OUT.mkdir(parents=True, exist_ok=True)
    target = OUT / "kapseg_model.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "kapseg.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"openvaf failed: {result.stderr.strip()[-300:]}")
    return target


def instance_lines(name, params, code, vdd):
    """A model card, its own AVDD, and one instance at CODE; VREF on node NAME."""
    card = " ".join(f"{key}={value:.10g}" for key, value in params.items())
    return (f".model m_{name} kapseg {card}\n"
            f"Va_{name} a_{name} 0 {vdd:g}\n"
            f"N_{name} a_{name} dvdd 0 dvdd 0 {' '.join('t1' if (code >> b) & 1 else '0' for b in range(4))} "
            f"{name} r_{name} m_{name}\n")


def simulate(label, instances, sweep):
    """Run a deck of model instances (name, params, code, vdd) over SWEEP (a dc line); return the
    sweep's scale and VREF of each instance, in order."""
    lines = [f"Kapseg model sweep {label}", f"Vdvdd dvdd 0 {DVDD:g}", f"Vt1 t1 0 {DVDD:g}"]
    names = []
    for name, params, code, vdd in instances:
        lines.append(instance_lines(name, params, code, vdd).rstrip("\n"))
        names.append(name)
    osdi = compile_model()
    vectors = " ".join(f"v({name})" for name in names)
    lines += [".control", f"pre_osdi {osdi}", sweep, f"wrdata {label}.txt {vectors}", ".endc", ".end"]
    deck = OUT / f"{label}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=OUT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (OUT / f"{label}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise SweepError(f"{label}: ngspice failed, see {OUT / (label + '.log')}")
    data = np.loadtxt(OUT / f"{label}.txt", ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SweepError(f"{label}: {data.shape[1] // 2} vectors, not {len(names)}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(len(names))]


def corner_sweeps(runs):
    """VREF against temperature at each corner's code and every supply, as a table and CSV files."""
    print("| corner | AVDD (V) | code | VREF at 27 C (V) | TC, box (ppm/C) |")
    print("|---|---|---|---|---|")
    for corner, params in runs.items():
        code = int(round(params["code_fit"]))
        instances = [(f"s{int(vdd * 10)}", params, code, vdd) for vdd in SUPPLIES]
        temps, values = simulate(f"sweep_{corner}", instances, "dc temp -40 125 1")
        table = np.column_stack([temps] + values)
        np.savetxt(OUT / f"sweep_{corner}.csv", table, delimiter=",", fmt="%.7g",
                   header="temp_c," + ",".join(f"vref_{vdd:g}v" for vdd in SUPPLIES))
        for vdd, vref in zip(SUPPLIES, values):
            print(f"| {corner} | {vdd:g} | {code} | {np.interp(27, temps, vref):.5f} | "
                  f"{measure.box_tc_ppm(temps, vref):.2f} |")


def seed_run(seed, temp, code, reuse=False):
    """core_tc.sp on the schematic at tt and TEMP, with the kit's mismatch drawn from SEED (None: none).
    REUSE reads the log of an earlier run of the same case instead, where one completed."""
    tag = f"_model_seed{seed}" if seed else "_model_nominal"
    names = ["vref_v", "va_v", "vb_v", "ve2_v", "vbt_v"] + [f"t{k}_v" for k in range(1, 7)]
    log = ROOT / "build/blocks/core_tc" / f"tt_3.3V_{temp:g}C{tag}" / "run.log"
    if reuse:
        deck = log.parent / "run.sp"
        if not log.is_file() or not deck.is_file() or f".param code={code}" not in deck.read_text():
            raise SweepError(f"no earlier run of seed {seed} at {temp} C and code {code} in {log.parent}")
        text = log.read_text()
    else:
        command = [sys.executable, str(ROOT / "scripts" / "blockrun.py"), str(ROOT / "benches/blocks/core_tc.sp"), "tt",
                   "--temp", str(temp), "--param", f"code={code}", "--tag", tag]
        command += ["--mismatch", "--seed", str(seed)] if seed else []
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise SweepError(f"core_tc seed {seed} at {temp} C failed: {result.stderr.strip()[:300]}")
        text = result.stdout
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))
    if any(name not in figures for name in names):
        raise SweepError(f"core_tc seed {seed} at {temp} C gave no {[n for n in names if n not in figures][0]}")
    return {name[:-2]: float(figures[name]) for name in names}


def seed_deltas(nominal, seeded, base):
    """Shifts of the model's mismatch-borne parameters in one part, from its core voltages at SEED_TEMPS
    against the nominal part's: V_BE (vbe0), the OTA's offset (os0), the voltage across R1
    (ptat_offset), the core's two weights, and each comparator threshold (through the V_BE tap less its
    ladder tap; the comparators' own input offsets are not in these runs)."""
    temps = np.array(SEED_TEMPS, dtype=float)
    column = {key: np.array([seeded[t][key] - nominal[t][key] for t in SEED_TEMPS])
              for key in ("va", "vb", "ve2", "vref", "vbt")}
    delta = {"vbe0": float(np.mean(column["va"])),
             "os0": float(np.mean(column["vb"] - column["va"])),
             "ptat_offset": float(np.mean(column["ve2"]))}
    # what the core's voltages do not explain is the mirror's and the resistors' mismatch, a relative
    # error of each of the two weights
    vb = np.array([nominal[t]["vb"] for t in SEED_TEMPS])
    ve2 = np.array([nominal[t]["ve2"] for t in SEED_TEMPS])
    rest = column["vref"] - base["gain_vbe"] * column["vb"] - base["gain_ptat"] * column["ve2"]
    basis = np.column_stack([base["gain_vbe"] * vb, base["gain_ptat"] * ve2])
    (error_vbe, error_ptat), *_ = np.linalg.lstsq(basis, rest, rcond=None)
    delta["gain_vbe"] = float(error_vbe * base["gain_vbe"])
    delta["gain_ptat"] = float(error_ptat * base["gain_ptat"])
    # a threshold moves by the shift of its comparator's input, over the input's slope there
    for k in range(1, 7):
        nominal_input = np.array([nominal[t]["vbt"] - nominal[t][f"t{k}"] for t in SEED_TEMPS])
        slope = np.polyfit(temps, nominal_input, 1)[0]
        shift = float(np.interp(0.5 * (base[f"tup{k}"] + base[f"tdown{k}"]), temps,
                                column["vbt"] - np.array([seeded[t][f"t{k}"] - nominal[t][f"t{k}"] for t in SEED_TEMPS])))
        delta[f"threshold{k}"] = -shift / slope
    return delta


def apply(base, delta):
    params = dict(base)
    for key, value in delta.items():
        if key.startswith("threshold"):
            k = key[len("threshold"):]
            params[f"tup{k}"] += value
            params[f"tdown{k}"] += value
        else:
            params[key] += value
    return params


def mismatch(base, seeds, samples, jobs, reuse=False):
    code = int(round(base["code_fit"]))
    runs = [(seed, temp) for seed in [None] + list(range(1, seeds + 1)) for temp in SEED_TEMPS]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda job: seed_run(job[0], job[1], code, reuse), runs))
    table = {}
    for (seed, temp), result in zip(runs, results):
        table.setdefault(seed, {})[temp] = result
    deltas = [seed_deltas(table[None], table[seed], base) for seed in range(1, seeds + 1)]
    keys = sorted(deltas[0])
    matrix = np.array([[d[key] for key in keys] for d in deltas])
    print(f"# shifts over {seeds} mismatch seeds (schematic, tt, code {code}), sigma of each:")
    for key, sigma in zip(keys, matrix.std(axis=0, ddof=1)):
        print(f"#   {key}: {sigma:.4g}")

    # samples from the seeds' own covariance, so shifts that one device causes together stay together
    rng = np.random.default_rng(20261226)
    drawn = rng.multivariate_normal(np.zeros(len(keys)), np.cov(matrix, rowvar=False), size=samples,
                                    method="svd")
    untrimmed, codes, tcs = trimmed_parts("mismatch", [apply(base, dict(zip(keys, row))) for row in drawn])
    np.savetxt(OUT / "mismatch.csv", np.column_stack([untrimmed, codes, tcs]), delimiter=",", fmt="%.7g",
               header="vref_code8_v,trim_code,tc_ppm")
    print(f"samples = {samples}")
    print(f"spread_pct = {untrimmed.std(ddof=1) / untrimmed.mean() * 100:.3f}")
    print(f"tc_median_ppm = {np.median(tcs):.2f}")
    print(f"tc_p95_ppm = {np.percentile(tcs, 95):.2f}")
    print(f"tc_max_ppm = {tcs.max():.2f}")
    print(f"tc_over_20_pct = {np.mean(tcs > 20) * 100:.1f}")
    print(f"codes_at_limit = {sum(c in (0, 15) for c in codes)}")

    # each group's shifts alone, the others held at zero
    print("| shifts alone | spread (%) | TC median (ppm/C) | TC 95th percentile (ppm/C) |")
    print("|---|---|---|---|")
    for label, group in SHARE_GROUPS.items():
        mask = np.array([any(key.startswith(prefix) for prefix in group) for key in keys])
        untrimmed, _, tcs = trimmed_parts(f"share_{group[0].rstrip('_')}",
                                          [apply(base, dict(zip(keys, row * mask))) for row in drawn])
        print(f"| {label} | {untrimmed.std(ddof=1) / untrimmed.mean() * 100:.3f} | {np.median(tcs):.2f} | "
              f"{np.percentile(tcs, 95):.2f} |")


# ptat_offset holds the npn pair's ratio error as well as the OTA's offset, as both move V(R1)
SHARE_GROUPS = {"Q1's V_BE (vbe0)": ("vbe0",), "offsets at B and across R1 (os0, ptat_offset)": ("os0", "ptat_offset"),
                "core weights (gain_vbe, gain_ptat)": ("gain_",), "thresholds": ("threshold",)}


def trimmed_parts(label, parts):
    """Each part's VREF at code 8, its code from the 27 C search at 3.3 V, and its box TC at that code."""
    instances = [(f"p{j}c{c}", part, c, 3.3) for j, part in enumerate(parts) for c in TRIM_CODES]
    _, values = simulate(f"{label}_trim", instances, "dc temp 27 27 1")
    at_codes = np.array([v[0] for v in values]).reshape(len(parts), len(TRIM_CODES))
    untrimmed = at_codes[:, TRIM_CODES.index(8)]
    codes = [measure.nearest_trim_code(TRIM_CODES, row)[0] for row in at_codes]
    trimmed = [(f"p{j}", part, c, 3.3) for j, (part, c) in enumerate(zip(parts, codes))]
    temps, curves = simulate(f"{label}_tc", trimmed, "dc temp -40 125 1")
    return untrimmed, codes, np.array([measure.box_tc_ppm(temps, curve) for curve in curves])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="+", type=pathlib.Path,
                        help="kapseg_model.params of the model bench, one per corner; the first is tt")
    parser.add_argument("--seeds", type=int, default=10, help="mismatch seeds; 0 leaves the mismatch samples out")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse-seed-runs", action="store_true",
                        help="read the seeds' core_tc runs of an earlier call at the same code instead of running them")
    args = parser.parse_args()
    try:
        runs = {path.parent.name: read_params(path) for path in args.params}
        if next(iter(runs)) != "tt":
            raise SweepError("the first params file must be the tt corner's")
        corner_sweeps(runs)
        if args.seeds:
            mismatch(runs["tt"], args.seeds, args.samples, args.jobs, args.reuse_seed_runs)
    except (SweepError, fit.FitError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
