"""Runs one bench of the whole macro for signoff: the 27 C trim search, then the bench's own runs.

Each run is its own ngspice process, because the controller's Icarus model in d_cosim runs once per
process and cannot be reset between a search and a run. The decks are plain ngspice decks in
benches/runs/; this script gives each the kit header and cells that signoff wrote, the top level,
the controller model and the run's parameters, and reads back what the deck wrote with wrdata.
Every figure is printed as 'name = number'. Any failed simulation or missing data exits non-zero.
"""
import concurrent.futures
import fcntl
import hashlib
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading

import numpy as np

from kapseg import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "benches" / "runs"
CODES = 16
# trim search timing, as in benches/runs/search.sp
SEARCH_SETTLE = 24e-6
SEARCH_STEP = 6e-6
TIMEOUT_S = 1500
# searches shared by the benches of one process corner, keyed by search_key()
TRIM_CACHE = pathlib.Path(os.environ.get("KAPSEG_TRIM_CACHE", ROOT / "build" / "trim"))


class RunError(RuntimeError):
    """A simulation that did not complete or left no usable data."""


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise RunError(f"{name} is not set; run this through signoff")
    return value


def folder():
    return pathlib.Path(env("SIGNOFF_DIR"))


BUILD_LOCK = threading.Lock()


def build_controller(where):
    vvp = where / "kapseg_ctrl.vvp"
    # the threads of one bench share the folder, so one compiles and the others wait for it
    with BUILD_LOCK:
        if not vvp.exists():
            temporary = where / f"kapseg_ctrl.vvp.{os.getpid()}"
            result = subprocess.run(["iverilog", "-g2012", "-o", str(temporary), str(ROOT / "rtl" / "kapseg_ctrl.sv")],
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise RunError(f"iverilog failed: {result.stderr.strip()}")
            temporary.replace(vvp)
    return vvp


def spiceinit(where):
    models = pathlib.Path(env("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    text = "\n".join(lines) + "\n"
    target = where / ".spiceinit"
    if not target.exists() or target.read_text() != text:
        # written whole and renamed, because the tc runs start in parallel
        temporary = where / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(text)
        temporary.replace(target)


def run(deck, name, params=None, temp=None, tokens=None):
    """Simulate benches/runs/DECK with the given .param values; return its wrdata file's columns."""
    where = folder()
    spiceinit(where)
    vvp = build_controller(where)
    template = (RUNS / f"{deck}.sp").read_text().splitlines()
    head = [template[0],
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}",
            f".include {ROOT / 'ip' / 'kapseg.spice'}",
            f'.model kapseg_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["{vvp}"])',
            ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"]
    if temp is not None:
        head.append(f".temp {temp:g}")
    for key, value in (params or {}).items():
        head.append(f".param {key}={value}")
    text = "\n".join(head + template[1:]) + "\n"
    text = text.replace("WRDATA_FILE", f"{name}.txt")
    for key, value in (tokens or {}).items():
        text = text.replace(key, value)
    (where / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: ngspice timed out after {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (where / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()
           or "can not be reused" in line]
    if result.returncode != 0 or bad:
        raise RunError(f"{name}: " + ("; ".join(bad[:3]) or f"ngspice exited {result.returncode}"))
    data_file = where / f"{name}.txt"
    if not data_file.exists():
        raise RunError(f"{name}: the deck wrote no {data_file.name}")
    data = np.loadtxt(data_file, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] % 2:
        raise RunError(f"{name}: {data_file.name} is not wrdata output")
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]


def search_key():
    """What the 27 C search depends on: the kit header without its supply and temperature lines,
    the cells, the top level and the search deck, all without comment lines, which name the bench
    and the run, and the controller. Equal keys give the same code."""
    digest = hashlib.sha256()
    for path in (pathlib.Path(env("SIGNOFF_HEADER")), pathlib.Path(env("SIGNOFF_NETLIST")),
                 ROOT / "ip" / "kapseg.spice", RUNS / "search.sp"):
        for line in path.read_text().splitlines():
            if line.startswith("*") or re.match(r"\.temp\b|\.param vdd=", line):
                continue
            digest.update(line.encode() + b"\n")
    digest.update((ROOT / "rtl" / "kapseg_ctrl.sv").read_bytes())
    digest.update(f"{CODES} {SEARCH_SETTLE} {SEARCH_STEP}".encode())
    return digest.hexdigest()[:16]


def search_once():
    """The 27 C, 3.3 V search, run once per process corner and shared by every bench of that corner,
    as a part is trimmed once; the first bench of a corner runs it while the others wait on the lock."""
    TRIM_CACHE.mkdir(parents=True, exist_ok=True)
    key = search_key()
    stored = TRIM_CACHE / f"{key}.txt"
    with open(TRIM_CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not stored.exists():
            time, (vref,) = run("search", "search")
            sample = [SEARCH_SETTLE + (k + 1) * SEARCH_STEP - 0.5e-6 for k in range(CODES)]
            values = [measure.value_at(time, vref, t) for t in sample]
            temporary = stored.with_suffix(".part")
            temporary.write_text("".join(f"{k} {v:.6f}\n" for k, v in enumerate(values)) + f"# {folder()}\n")
            temporary.replace(stored)
    lines = stored.read_text().splitlines()
    values = [float(line.split()[1]) for line in lines if not line.startswith("#")]
    if len(values) != CODES:
        raise RunError(f"{stored} holds {len(values)} codes, not {CODES}")
    print(f"note: search of {lines[-1][2:]}")
    return values


def trim_search():
    """Steps TRIM 0 to 15 at 27 C and AVDD 3.3 V with CLK held; the code nearest 1.000 V."""
    values = search_once()
    if not measure.is_monotonic(values):
        print("note: the trim steps are not monotonic")
    code = measure.choose_trim(np.arange(CODES), values)
    with open(folder() / "search_codes.txt", "w") as out:
        for k, v in enumerate(values):
            out.write(f"{k} {v:.6f}\n")
    return code


def code_params(code):
    return {"code": code}


def func():
    code = trim_search()
    print(f"trim_code = {code}")
    dvdd = float(env("SIGNOFF_DVDD"))
    time, (vref, ready) = run("func", "func", code_params(code))
    ready1 = measure.crossing_time(time, ready, dvdd / 2, rising=True, after=1e-6)
    ready2 = measure.crossing_time(time, ready, dvdd / 2, rising=True, after=120e-6)
    if ready2 > 225e-6:
        raise RunError(f"READY rose again only at {ready2 * 1e6:.1f} us")
    print(f"ready_first_us = {(ready1 - 1e-6) * 1e6:.3f}")
    print(f"ready_second_us = {(ready2 - 120e-6) * 1e6:.3f}")
    print(f"vref_v = {measure.average(time, vref, 225e-6, 230e-6):.6f}")


def ready_time(time, ready, after):
    return measure.crossing_time(time, ready, float(env("SIGNOFF_DVDD")) / 2, rising=True, after=after)


def error_at_ready(time, vref, ready):
    """READY's rise and VREF's error then, in per cent of its value 100 us later."""
    t_ready = ready_time(time, ready, 1e-6)
    if t_ready + 100e-6 > time[-1]:
        raise RunError("READY rose too late to take VREF 100 us after it")
    final = measure.value_at(time, vref, t_ready + 100e-6)
    return t_ready, abs(measure.value_at(time, vref, t_ready) - final) / final * 100


def wake():
    code = trim_search()
    print(f"trim_code = {code}")
    # the EN case and a 100 us AVDD ramp with EN already high, one ngspice each, side by side
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        en_case = pool.submit(run, "wake", "wake", code_params(code))
        ramp_case = pool.submit(run, "wake_ramp", "wake_ramp", code_params(code))
        time, (vref, ready, mirror) = en_case.result()
        ramp_time, (ramp_vref, ramp_ready) = ramp_case.result()
    t_ready, error = error_at_ready(time, vref, ready)
    i_final = measure.average(time, mirror, time[-1] - 5e-6, time[-1])
    t90 = measure.crossing_time(time, mirror, 0.9 * i_final, rising=True, after=1e-6)
    print(f"ready_us = {(t_ready - 1e-6) * 1e6:.3f}")
    print(f"error_at_ready_pct = {error:.4f}")
    print(f"mirror90_us = {(t90 - 1e-6) * 1e6:.3f}")
    t_ready, error = error_at_ready(ramp_time, ramp_vref, ramp_ready)
    print(f"ramp_ready_after_avdd_us = {(t_ready - 101e-6) * 1e6:.3f}")
    print(f"error_at_ready_pct = {error:.4f}")


def supply_current(deck, code, ready_by, window):
    """Run DECK at CODE, check READY rose by READY_BY and return the mean AVDD current over WINDOW, in A."""
    time, (ready, i_avdd) = run(deck, deck, code_params(code))
    t_ready = ready_time(time, ready, 1e-6)
    if t_ready > ready_by:
        raise RunError(f"{deck}: READY rose only at {t_ready * 1e6:.1f} us, after {ready_by * 1e6:.0f} us")
    return -measure.average(time, i_avdd, *window)


def iq():
    code = trim_search()
    print(f"trim_code = {code}")
    print(f"avdd_ua = {supply_current('iq', code, 60e-6, (60e-6, 80e-6)) * 1e6:.4f}")


def pd():
    code = trim_search()
    print(f"trim_code = {code}")
    # EN falls at 70 us, so READY must have risen before: this is a power-down after a wake-up
    print(f"avdd_na = {supply_current('pd', code, 70e-6, (100e-6, 120e-6)) * 1e9:.3f}")
    # DVDD lost at 70 us with EN asserted: dvdd_sense must power the core down
    print(f"avdd_na = {supply_current('pd_dvdd', code, 70e-6, (100e-6, 120e-6)) * 1e9:.3f}")


def line():
    code = trim_search()
    print(f"trim_code = {code}")
    time, (vref, ready, avdd) = run("line", "line", code_params(code))
    t_ready = ready_time(time, ready, 1e-6)
    if t_ready > 75e-6:
        raise RunError(f"READY rose only at {t_ready * 1e6:.1f} us")
    ends = [80e-6, 120e-6, 160e-6, 200e-6]
    supplies = [measure.value_at(time, avdd, t - 1e-6) for t in ends]
    values = [measure.average(time, vref, t - 5e-6, t) for t in ends]
    for v, x in zip(supplies, values):
        print(f"vref_at_{int(round(v * 10))}dv_v = {x:.6f}")
    print(f"reg_pct_per_v = {measure.line_regulation_pct_per_v(supplies, values):.4f}")


# eight points, denser where the hot units switch in; twelve did not fit CI
TC_TEMPS = [-40, -15, 10, 35, 60, 85, 105, 125]
TC_JOBS = 4
TC_QUIET = 15e-6
TC_HOLD = 0.2e-3


def tc():
    code = trim_search()
    print(f"trim_code = {code}")

    def one(temp):
        # READY comes by about 56 us at every corner; a point is taken only once no unit has switched
        # for 15 us and VREF holds within 0.2 mV over the window, so a late switch gets a longer run
        for stop in (70e-6, 100e-6, 130e-6):
            time, (vref, ready, *units) = run("tc", f"tc_{temp}", code_params(code), temp=temp,
                                              tokens={"TSTOP": f"{stop * 1e6:g}u"})
            window = (stop - 5e-6, stop)
            try:
                t_ready = ready_time(time, ready, 1e-6)
            except measure.MeasureError:
                continue
            level = float(env("SIGNOFF_DVDD")) / 2
            switched = any(measure.toggles_after(time, unit, level, stop - TC_QUIET) for unit in units)
            if t_ready < window[0] - 1e-6 and not switched and measure.span(time, vref, *window) <= TC_HOLD:
                return measure.average(time, vref, *window)
        raise RunError(f"READY did not rise, or VREF did not settle, by {stop * 1e6:.0f} us at {temp} C")

    # four temperatures at a time, each ngspice on one thread
    with concurrent.futures.ThreadPoolExecutor(TC_JOBS) as pool:
        values = list(pool.map(one, TC_TEMPS))
    for temp, value in zip(TC_TEMPS, values):
        print(f"vref_at_{'m' if temp < 0 else ''}{abs(temp)}c_v = {value:.6f}")
    print(f"tc_ppm = {measure.box_tc_ppm(TC_TEMPS, values):.3f}")


def startup():
    code = trim_search()
    print(f"trim_code = {code}")

    def one(label, tramp):
        stop = tramp + 81e-6
        time, (vref, ready) = run("startup", f"startup_{label}", dict(code_params(code), tramp=f"{tramp:g}"),
                                  tokens={"TSTOP": f"{stop:g}"})
        return measure.average(time, vref, stop - 5e-6, stop)

    # fast and slow AVDD ramps, one ngspice each, side by side
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        values = list(pool.map(one, ("1us", "100us"), (1e-6, 100e-6)))
    for value in values:
        print(f"vref_v = {value:.6f}")


def spread():
    time, (vref,) = run("spread", "spread", code_params(8))
    print(f"vref_v = {measure.average(time, vref, 25e-6, 30e-6):.6f}")


# nodes that loop_start hands to the loop bench as .nodeset guesses
LOOP_NODES = (["vg", "vref", "core_ok"]
              + [f"xan.{n}" for n in ("ota", "vbt", "vpt", "vpd", "vcas", "vrc", "t1", "t2", "t3", "t4", "t5", "t6")]
              + [f"xan.xcore.{n}" for n in ("a", "b", "e2", "n0", "nz", "qc", "qd", "t0", "t1", "t2", "t3", "tapb",
                                            "tl", "vcm")]
              + [f"xan.xstart.{n}" for n in ("hd", "hdb", "hdd", "hn", "hnb", "k", "kb", "kg", "kg1", "kgb", "kp", "ks",
                                             "nb", "nd", "ns", "okb")])


def loop():
    code = trim_search()
    print(f"trim_code = {code}")
    vectors = " ".join(f"v({n})" for n in LOOP_NODES)
    _, final = run("loop_start", "loop_start", code_params(code), tokens={"NODES": vectors})
    guesses = dict(zip(LOOP_NODES, (column[-1] for column in final)))
    nodeset = ".nodeset " + " ".join(f"v({n})={v:.6f}" for n, v in guesses.items())
    params = dict(code_params(code), vgstart=f"{guesses['vg']:.6f}")
    freq, (mag, phase) = run("loop", "loop", params, tokens={"NODESET": nodeset})
    pin = re.findall(r"^pin_na = (\S+)", (folder() / "loop.log").read_text(), re.M)
    if not pin or abs(float(pin[-1])) > 20:
        raise RunError(f"the DC pin still carries {pin[-1] if pin else 'an unknown'} nA")
    figures = measure.loop_margins(freq, mag, phase)
    for key in ("pm_deg", "gm_db", "ugf_hz", "f180_hz", "dc_gain_db", "p1_hz"):
        print(f"{key} = {figures[key]:.6g}")


BENCHES = {"func": func, "loop": loop, "wake": wake, "iq": iq, "pd": pd, "line": line, "tc": tc, "startup": startup,
           "spread": spread}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kapseg.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (RunError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
