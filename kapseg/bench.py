"""Runs one bench of the whole macro for signoff: the part's own 27 C trim search, then the bench's runs.

Each run is its own ngspice process, because the controller's Icarus model in d_cosim runs once per
process and cannot be reset between a search and a run. The decks are plain ngspice decks in
benches/runs/; this script gives each the kit header and cells that signoff wrote, the top level,
the controller model and the run's parameters, and reads back what the deck wrote with wrdata.
Every figure is printed as 'name = number'. Any failed simulation or missing data exits non-zero.
"""
import concurrent.futures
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


class RunError(RuntimeError):
    """A simulation that did not complete or left no usable data."""


class PinError(RunError):
    """The loop's pinned operating point carries too much current on its pin."""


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


def read_wrdata(path):
    """Columns of a wrdata file: the scale of the first vector, then each vector."""
    if not path.exists():
        raise RunError(f"the deck wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"{path.name} is not wrdata output: {error}")
    if data.shape[0] < 2 or data.shape[1] % 2:
        raise RunError(f"{path.name} is not wrdata output")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path.name} holds NaN or infinity")
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]


def run(deck, name, params=None, temp=None, tokens=None, controller=True, klu=True):
    """Simulate benches/runs/DECK with the given .param values; return its wrdata file's columns. KLU
    solves every transient; a deck whose operating point is solved first takes Sparse (KLU=False)."""
    where = folder()
    spiceinit(where)
    template = (RUNS / f"{deck}.sp").read_text().splitlines()
    head = [template[0],
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}",
            f".include {ROOT / 'ip' / 'kapseg.spice'}"]
    if controller:
        head.append(f'.model kapseg_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["{build_controller(where)}"])')
    # KLU for transients: Sparse 1.3 ordered the matrix with four times the fill-in at -40 C as at 125 C,
    # where its factorisation took half of a run's time (a tc point at -40 C, tt: 386 s against 143 s
    # with KLU, VREF alike to 0.1 uV). The loop's operating points from node voltages failed with KLU.
    options = ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"
    head.append(options + (" klu" if klu else ""))
    if temp is not None:
        head.append(f".temp {temp:g}")
    for key, value in (params or {}).items():
        head.append(f".param {key}={value}")
    text = "\n".join(head + template[1:]) + "\n"
    text = text.replace("WRDATA_FILE", f"{name}.txt")
    for key, value in (tokens or {}).items():
        text = text.replace(key, value)
    bad = simulate(where, name, text)
    if klu and bad and INITIAL_POINT.search((where / f"{name}.log").read_text()):
        # KLU found no initial point of func at slow_cold with the controller, where Sparse does
        print(f"note: {name}: KLU found no initial point; run again with Sparse")
        text = text.replace(options + " klu\n", options + "\n")
        bad = simulate(where, name, text)
    for factor in RETRY_STEPS:
        if not (bad and all(REVERSAL.search(line) for line in bad)):
            break
        # the analog solver rejected a step after Icarus had run past it; the digital side then saw
        # its inputs late, so the run is not taken, and is made again with another largest step
        print(f"note: {name}: {len(bad)} time reversals in d_cosim; run again with {factor} of the "
              f"largest step")
        bad = simulate(where, name, shorter_step(text, factor))
    if bad:
        raise RunError(f"{name}: " + "; ".join(bad[:3]))
    return read_wrdata(where / f"{name}.txt")


# ngspice's word for an initial point that it could not solve
INITIAL_POINT = re.compile(r"Transient solution failed|initial timepoint")
# Icarus' shim in d_cosim prints this when ngspice steps back behind the time that Icarus has reached
REVERSAL = re.compile(r"time reversal .* in Icarus Shim VPI")
# one retry at 0.9 left a reversal at fast_hot (startup, 1.8 V) and at slow_cold (tc, 3.6 V, -21 C)
RETRY_STEPS = (0.9, 0.75, 0.6)


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def shorter_step(text, factor):
    """The deck TEXT with the largest step of its tran line (tran STEP STOP START MAX) times FACTOR."""
    match = re.search(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\d*\.?\d+(?:e-?\d+)?)([fpnum]?)\s*$", text, re.M | re.I)
    if match is None:
        raise RunError("the deck has no tran line with a largest step")
    step = float(match.group(2)) * SI.get(match.group(3).lower(), 1.0) * factor
    return text[:match.start()] + f"{match.group(1)}{step:.6g}" + text[match.end():]


# d_cosim warns and runs on with its outputs at zero where Icarus could not load the controller: ngspice
# lowercases the path in sim_args, so a run folder with a capital letter left the units off for good
DEAD_CONTROLLER = re.compile(r"mismatched XSPICE/co-simulator|Unable to open input file")


# ngspice's own counts from a deck's rusage command, kept for every run of the bench
SOLVER_COUNTS = {"analysis_s": "Total analysis time (seconds)", "timepoints": "Transient timepoints",
                 "rejected": "Rejected timepoints", "iterations": "Transient iterations"}
STATISTICS = []
STATISTICS_LOCK = threading.Lock()


def solver_statistics(log):
    """The solver's counts that rusage printed last in LOG, or None where it printed none."""
    found = {}
    for key, label in SOLVER_COUNTS.items():
        values = re.findall(rf"^{re.escape(label)} = (\S+)\s*$", log, re.M)
        if values:
            try:
                found[key] = float(values[-1])
            except ValueError:
                raise RunError(f"unread solver count: {label} = {values[-1]}")
    if not found:
        return None
    if len(found) != len(SOLVER_COUNTS):
        missing = ", ".join(label for key, label in SOLVER_COUNTS.items() if key not in found)
        raise RunError(f"rusage printed no {missing}")
    return found


def longest_run_note(runs):
    """A note on the run with the longest analysis among RUNS, (name, counts) pairs."""
    if not runs:
        return "note: no run printed the solver's counts"
    name, counts = max(runs, key=lambda item: item[1]["analysis_s"])
    return (f"note: longest run {name}: {counts['analysis_s']:.1f} s of analysis, {counts['timepoints']:.0f} "
            f"time points, {counts['rejected']:.0f} rejected, {counts['iterations']:.0f} iterations")


def simulate(where, name, text):
    """Write and run one deck; return the error lines of its log, or the exit code as one."""
    (where / f"{name}.sp").write_text(text)
    (where / f"{name}.txt").unlink(missing_ok=True)
    # no limit in seconds, which would fail a run on a busy machine: ngspice stops on its own step
    # and iteration counts, and signoff limits the bench as a whole
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (where / f"{name}.log").write_text(log)
    statistics = solver_statistics(log)
    if statistics is not None:
        with STATISTICS_LOCK:
            STATISTICS.append((name, statistics))
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()
           or "can not be reused" in line or DEAD_CONTROLLER.search(line)]
    if result.returncode != 0 and not bad:
        bad = [f"ngspice exited {result.returncode}"]
    return bad


# trim search: the codes, PD's fall, the start's and each later code's time, and the settling check
TRIM_CODES = (0, 8, 15)
TRIM_AVDD = 3.3
TRIM_PD = 1e-6
TRIM_EDGE = 10e-9
TRIM_TIMES = ((32e-6, 22e-6), (64e-6, 44e-6))
TRIM_WINDOW = 2e-6
TRIM_SETTLED = 0.1e-3


def draws_before_analog():
    """Copies, every pin grounded, of the instances that come before the analog part in the top level.
    Mismatch is drawn instance by instance in netlist order, so these take the draws that the top's
    level shifters and DVDD sense take, and the analog part gets the sample that it has in the macro."""
    text = re.sub(r"\n\+", " ", (ROOT / "ip" / "kapseg.spice").read_text())
    body = re.search(r"^\.subckt kapseg\b.*?$(.*?)^\.ends", text, re.S | re.M)
    if body is None:
        raise RunError("ip/kapseg.spice holds no subcircuit kapseg")
    lines = []
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if words[-1] == "kapseg_analog":
            return "\n".join(lines)
        lines.append(" ".join([f"{words[0]}_DRAW"] + ["0"] * (len(words) - 2) + [words[-1]]))
    raise RunError("the top level holds no kapseg_analog")


def trim_stimulus(codes, first, step):
    """PWL tokens of the four trim bits, which rise with AVDD to the first code and then hold each code
    in turn, the first for FIRST after PD falls and each later one for STEP; also the sample times,
    each 0.1 us before its code ends."""
    ends = [TRIM_PD + first + k * step for k in range(len(codes))]
    tokens = {}
    for bit in range(4):
        levels = [TRIM_AVDD * ((code >> bit) & 1) for code in codes]
        points = [(0.0, 0.0), (0.5e-6, levels[0])]
        for end, before, after in zip(ends, levels, levels[1:]):
            points += [(end, before), (end + TRIM_EDGE, after)]
        tokens[f"TRIM{bit}_PWL"] = " ".join(f"{t:.9g} {v:g}" for t, v in points)
    tokens["TSTOP"] = f"{ends[-1]:.9g}"
    tokens["DRAWS"] = draws_before_analog()
    return tokens, [end - 0.1e-6 for end in ends]


def trim_transient(name, codes):
    """VREF of the analog part at each code in turn, at 27 C and 3.3 V, each sampled once it has settled;
    a run whose samples have not settled is repeated once with twice the time."""
    for first, step in TRIM_TIMES:
        tokens, samples = trim_stimulus(codes, first, step)
        time, (vref,) = run("trim", name, tokens=tokens, controller=False)
        spans = [measure.span(time, vref, t - TRIM_WINDOW, t) for t in samples]
        if max(spans) < TRIM_SETTLED:
            return [measure.value_at(time, vref, t) for t in samples]
        worst = int(np.argmax(spans))
        print(f"note: {name}: VREF at code {codes[worst]} moved {spans[worst] * 1e3:.3f} mV in the "
              f"{TRIM_WINDOW * 1e6:g} us before its sample, with {first * 1e6:g} us to start and "
              f"{step * 1e6:g} us a code")
    raise RunError(f"{name}: VREF did not settle to {TRIM_SETTLED * 1e3:g} mV at every code")


def search():
    """This part's code at 27 C and AVDD 3.3 V from VREF at three codes, and every code's predicted VREF."""
    values = trim_transient("trim", TRIM_CODES)
    code, predicted = measure.nearest_trim_code(TRIM_CODES, values)
    found = ", ".join(f"{v:.6f} V at {c}" for c, v in zip(TRIM_CODES, values))
    print(f"note: trim search {found}; predicted {predicted[code]:.6f} V at {code}")
    print(f"trim_code = {code}")
    return code, predicted


def trim_search():
    return search()[0]


def trim_scan():
    """Every code in turn against the computed code, as a check of the search."""
    code, predicted = search()
    codes = list(range(16))
    values = trim_transient("trim_scan", codes)
    for c, value, guess in zip(codes, values, predicted):
        print(f"note: code {c:2d} scan {value:.6f} V predicted {guess:.6f} V")
    nearest = measure.choose_trim(codes, values)
    print(f"scan_monotonic = {int(measure.is_monotonic(values))}")
    print(f"scan_nearest_code = {nearest}")
    print(f"scan_error_at_code_mv = {(values[code] - 1.0) * 1e3:.3f}")
    print(f"largest_prediction_error_mv = {np.max(np.abs(np.asarray(values) - predicted)) * 1e3:.3f}")
    print(f"trim_code_is_nearest = {int(nearest == code)}")


def code_params(code):
    return {"code": code}


def func():
    code = trim_search()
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


def error_pct(value, final):
    return abs(value - final) / final * 100


def error_at_ready(time, vref, ready, after=1e-6):
    """READY's first rise after AFTER and VREF's error then, in per cent of its value 100 us later."""
    t_ready = ready_time(time, ready, after)
    if t_ready + 100e-6 > time[-1]:
        raise RunError("READY rose too late to take VREF 100 us after it")
    final = measure.value_at(time, vref, t_ready + 100e-6)
    return t_ready, error_pct(measure.value_at(time, vref, t_ready), final)


# EN rises, falls once VREF has settled, and rises again after 20 us of power-down
WAKE_FIRST = 1e-6
WAKE_OFF = 130e-6
WAKE_SECOND = 150e-6
# AVDD ramps from 0 V at WAKE_RAMP to the supply with EN high, in each of WAKE_RAMP_TIMES; each run
# ends at its TSTOP. VREF is held to its value WAKE_RAMP_HOLD after the ramp's end from READY's rise on.
# The 100 us run's 260 us leave room for READY's rise at slow_cold (136.5 us) and 100 us after it.
WAKE_RAMP = 1e-6
WAKE_RAMP_TIMES = (100e-6, 200e-6)
WAKE_RAMP_STOPS = (260e-6, 302e-6)
WAKE_RAMP_HOLD = 100e-6
# that value counts as final only if VREF moved at most WAKE_RAMP_SETTLED over the WAKE_RAMP_WINDOW before it
WAKE_RAMP_WINDOW = 5e-6
WAKE_RAMP_SETTLED = 0.1e-3


def ramp_hold_error(time, vref, ready, tramp):
    """READY's first rise on the ramp of TRAMP, VREF's largest error from then until WAKE_RAMP_HOLD after the
    ramp's end, in per cent of its value there, and VREF's span over the WAKE_RAMP_WINDOW before that end."""
    end = WAKE_RAMP + tramp + WAKE_RAMP_HOLD
    t_ready = ready_time(time, ready, WAKE_RAMP)
    if t_ready >= end:
        raise RunError(f"READY rose only at {t_ready * 1e6:.1f} us, after the held window's end at {end * 1e6:.1f} us")
    moved = measure.span(time, vref, end - WAKE_RAMP_WINDOW, end)
    if moved > WAKE_RAMP_SETTLED:
        raise RunError(f"VREF moved {moved * 1e3:.3f} mV in the {WAKE_RAMP_WINDOW * 1e6:g} us before {end * 1e6:.1f} us, "
                       f"more than {WAKE_RAMP_SETTLED * 1e3:g} mV")
    return t_ready, measure.largest_error_pct(time, vref, t_ready, end), moved


def wake():
    code = trim_search()
    # the EN case and the AVDD ramps with EN already high, one ngspice each, side by side
    with concurrent.futures.ThreadPoolExecutor(1 + len(WAKE_RAMP_TIMES)) as pool:
        en_case = pool.submit(run, "wake", "wake", code_params(code))
        ramp_cases = [pool.submit(run, "wake_ramp", f"wake_ramp_{tramp * 1e6:g}us",
                                  dict(code_params(code), tramp=f"{tramp:g}"), tokens={"TSTOP": f"{stop:g}"})
                      for tramp, stop in zip(WAKE_RAMP_TIMES, WAKE_RAMP_STOPS)]
        time, (vref, ready, core_ok, drive) = en_case.result()
        ramps = [case.result() for case in ramp_cases]
    # the wake-up rows take the 100 us ramp
    ramp_time, (ramp_vref, ramp_ready, ramp_core_ok) = ramps[0]
    level = float(env("SIGNOFF_DVDD")) / 2

    ready_first = ready_time(time, ready, WAKE_FIRST)
    settled = (WAKE_OFF - 5e-6, WAKE_OFF)
    if ready_first > settled[0]:
        raise RunError(f"READY rose only at {ready_first * 1e6:.1f} us, after EN fell")
    final = measure.average(time, vref, *settled)
    error_first = error_pct(measure.value_at(time, vref, ready_first), final)
    ready_second, error_second = error_at_ready(time, vref, ready, WAKE_SECOND)
    ramp_ready, error_ramp = error_at_ready(ramp_time, ramp_vref, ramp_ready, WAKE_RAMP)

    core_ok_first = measure.crossing_time(time, core_ok, level, rising=True, after=WAKE_FIRST)
    core_ok_second = measure.crossing_time(time, core_ok, level, rising=True, after=WAKE_SECOND)
    core_ok_ramp = measure.crossing_time(ramp_time, ramp_core_ok, level, rising=True, after=WAKE_RAMP)
    drive_final = measure.average(time, drive, *settled)
    drive90 = measure.crossing_time(time, drive, 0.9 * drive_final, rising=True, after=WAKE_FIRST)
    # the rise above VREF's value at EN's fall; then the ladder discharges VREF to 0 V
    jump = measure.peak(time, vref, WAKE_OFF, WAKE_OFF + 20e-6) - measure.value_at(time, vref, WAKE_OFF)

    print(f"ready_us = {(ready_first - WAKE_FIRST) * 1e6:.3f}")
    print(f"ready_us = {(ready_second - WAKE_SECOND) * 1e6:.3f}")
    for error in (error_first, error_second, error_ramp):
        print(f"error_at_ready_pct = {error:.4f}")
    # the first wake-up, the second, the ramp case
    peaks = (measure.peak(time, vref, WAKE_FIRST, WAKE_OFF), measure.peak(time, vref, WAKE_SECOND, time[-1]),
             measure.peak(ramp_time, ramp_vref, ramp_time[0], ramp_time[-1]))
    for peak in peaks:
        print(f"vref_peak_v = {peak:.6f}")
    print(f"vref_jump_at_pd_mv = {jump * 1e3:.3f}")
    print(f"core_ok_first_us = {(core_ok_first - WAKE_FIRST) * 1e6:.3f}")
    print(f"ready_first_us = {(ready_first - WAKE_FIRST) * 1e6:.3f}")
    print(f"core_ok_second_us = {(core_ok_second - WAKE_SECOND) * 1e6:.3f}")
    print(f"ready_second_us = {(ready_second - WAKE_SECOND) * 1e6:.3f}")
    print(f"core_ok_ramp_us = {(core_ok_ramp - WAKE_RAMP) * 1e6:.3f}")
    print(f"ready_ramp_us = {(ramp_ready - WAKE_RAMP) * 1e6:.3f}")
    print(f"mirror_drive90_us = {(drive90 - WAKE_FIRST) * 1e6:.3f}")
    for tramp, (held_time, (held_vref, held_ready, _)) in zip(WAKE_RAMP_TIMES, ramps):
        t_ready, held_error, moved = ramp_hold_error(held_time, held_vref, held_ready, tramp)
        print(f"note: {tramp * 1e6:g} us ramp: READY at {(t_ready - WAKE_RAMP) * 1e6:.3f} us")
        print(f"ramp_final_span_mv = {moved * 1e3:.4f}")
        print(f"ramp_error_after_ready_pct = {held_error:.4f}")


def supply_current(deck, code, ready_by, window):
    """Run DECK at CODE, check READY rose by READY_BY and return the mean AVDD current over WINDOW, in A."""
    time, (ready, i_avdd) = run(deck, deck, code_params(code))
    t_ready = ready_time(time, ready, 1e-6)
    if t_ready > ready_by:
        raise RunError(f"{deck}: READY rose only at {t_ready * 1e6:.1f} us, after {ready_by * 1e6:.0f} us")
    return -measure.average(time, i_avdd, *window)


def iq():
    code = trim_search()
    print(f"avdd_ua = {supply_current('iq', code, 60e-6, (60e-6, 80e-6)) * 1e6:.4f}")


def pd():
    code = trim_search()
    # EN falls at 70 us, so READY must have risen before: this is a power-down after a wake-up
    print(f"avdd_na = {supply_current('pd', code, 70e-6, (100e-6, 120e-6)) * 1e9:.3f}")
    # DVDD lost at 70 us with EN asserted: dvdd_sense must power the core down
    print(f"avdd_na = {supply_current('pd_dvdd', code, 70e-6, (100e-6, 120e-6)) * 1e9:.3f}")


# line: AVDD at each supply in turn, the first held until LINE_FIRST, each later one reached over
# LINE_RAMP and held LINE_HOLD; VREF is averaged over the last LINE_WINDOW of each step and may move by
# at most LINE_SETTLED there. With 30 us holds VREF was still recovering from each ramp, by 2.3 mV (tt)
# and 4.4 mV (fast_hot) over the window (clean-clone CI run on 43f9352).
LINE_SUPPLIES = (1.8, 2.4, 3.0, 3.6)
LINE_FIRST = 80e-6
LINE_RAMP = 10e-6
LINE_HOLD = 90e-6
LINE_WINDOW = 5e-6
LINE_SETTLED = 0.1e-3


def line_stimulus():
    """AVDD's PWL tokens for the line deck, and the end of each step."""
    ends = [LINE_FIRST + k * (LINE_RAMP + LINE_HOLD) for k in range(len(LINE_SUPPLIES))]
    points = [(0.0, 0.0), (0.5e-6, LINE_SUPPLIES[0])]
    for end, supply in zip(ends, LINE_SUPPLIES[1:]):
        points += [(end, points[-1][1]), (end + LINE_RAMP, supply)]
    return " ".join(f"{t:.9g} {v:g}" for t, v in points), ends


def line():
    code = trim_search()
    pwl, ends = line_stimulus()
    tokens = dict(settled_tokens(TC_RELEASES[0]), AVDD_PWL=pwl, TSTOP=f"{ends[-1]:.9g}")
    time, (vref, ready, avdd) = run("line", "line", code_params(code), tokens=tokens, controller=False)
    t_ready = ready_time(time, ready, 1e-6)
    if t_ready > 75e-6:
        raise RunError(f"READY rose only at {t_ready * 1e6:.1f} us")
    supplies = [measure.value_at(time, avdd, t - 1e-6) for t in ends]
    values = [measure.average(time, vref, t - LINE_WINDOW, t) for t in ends]
    spans = [measure.span(time, vref, t - LINE_WINDOW, t) for t in ends]
    for v, x, moved in zip(supplies, values, spans):
        print(f"vref_at_{int(round(v * 10))}dv_v = {x:.6f}")
        print(f"vref_span_at_{int(round(v * 10))}dv_mv = {moved * 1e3:.4f}")
    unsettled = [v for v, moved in zip(supplies, spans) if moved > LINE_SETTLED]
    if unsettled:
        raise RunError(f"VREF moved more than {LINE_SETTLED * 1e3:g} mV over the last {LINE_WINDOW * 1e6:g} us "
                       f"at AVDD {', '.join(f'{v:.1f}' for v in unsettled)} V")
    print(f"reg_pct_per_v = {measure.line_regulation_pct_per_v(supplies, values):.4f}")
    print(f"max_slope_pct_per_v = {measure.largest_slope_pct_per_v(supplies, values):.4f}")


# both ends and the middle of each segment, where the corrected bow peaks; the comparator thresholds
# are at about -28, -14, 4, 87, 102 and 115 C (ip/ladder.spice), and each middle is rounded down
TC_TEMPS = [-40, -34, -21, -5, 45, 94, 108, 120, 125]
# the whole macro with its controller at the hot end, where three units are on
TC_MACRO_TEMP = 125
# two runs at a time; a run outside signoff may set another count in KAPSEG_TC_JOBS
TC_JOBS = int(os.environ.get("KAPSEG_TC_JOBS", "2"))
TC_QUIET = 10e-6
TC_HOLD = 0.02e-3
TC_WINDOW = 5e-6
# the units' release in the short runs, about where the controller's hold-off ends after core_ok
TC_RELEASES = (30e-6, 33e-6, 36e-6)
# with a 10 ns release the npn Q1 stopped the solver where the units switched on at 120 C (tt), at each
# release time and with Sparse as with KLU; 100 ns passed
TC_RELEASE_EDGE = 100e-9
TC_FIRST = 40e-6
TC_LAST = 150e-6
# the whole macro's READY comes by about 56 us at every corner
TC_MACRO_FIRST = 65e-6
TC_AGREE = 0.1e-3


def settled_top():
    """The top level as kapseg_settled, whose controller is ctrl_settled (benches/runs/ctrl_settled.spice): the comparators'
    word goes straight to the unit enables through kit cells, as the controller sets them once settled."""
    text = (ROOT / "ip" / "kapseg.spice").read_text()
    body = re.search(r"^\.subckt kapseg\b.*?^\.ends kapseg\b[^\n]*$", text, re.S | re.M)
    if body is None:
        raise RunError("ip/kapseg.spice holds no subcircuit kapseg")
    top, count = re.subn(r"^(XCTRL\b.*\s)ctrl\s*$", r"\1ctrl_settled", body.group(0), flags=re.M)
    if count != 1:
        raise RunError("the top level holds no single controller instance XCTRL of ctrl")
    top = re.sub(r"^\.subckt kapseg\b", ".subckt kapseg_settled", top, flags=re.M)
    return re.sub(r"^\.ends kapseg\b", ".ends kapseg_settled", top, flags=re.M)



def settled_tokens(release):
    """Tokens of a deck that runs kapseg_settled: the top level, and CLK's rise at RELEASE."""
    return {"KAPSEG_SETTLED": settled_top(), "TC_RELEASE_END": f"{release + TC_RELEASE_EDGE:.9g}",
            "TC_RELEASE": f"{release:.9g}"}

def enables(time, units, at):
    """The unit enables U1..U6 at AT as a string of six bits, U1 first."""
    level = float(env("SIGNOFF_DVDD")) / 2
    return "".join("1" if measure.value_at(time, unit, at) >= level else "0" for unit in units)


def settled_value(time, vref, units, stop, after=0.0):
    """VREF averaged over the run's last window, or None while a unit switched within TC_QUIET of the
    end or VREF moved by more than TC_HOLD in the window."""
    level = float(env("SIGNOFF_DVDD")) / 2
    window = (stop - TC_WINDOW, stop)
    if any(measure.toggles_after(time, unit, level, max(stop - TC_QUIET, after)) for unit in units):
        return None
    if measure.span(time, vref, *window) > TC_HOLD:
        return None
    return measure.average(time, vref, *window)


def settle_tran(vector, first, last, window, hold, quiet=(), quiet_time=0.0, level=0.0, step="0.2u",
                largest="0.5u"):
    """Control lines of a transient that pauses every WINDOW from FIRST on and ends once VECTOR has moved
    by less than HOLD over the last WINDOW and each of QUIET has swung by less than LEVEL over the last
    QUIET_TIME, or at LAST. ngspice's stop and resume keep it one run."""
    lines = [f"let settle_check = {first:.6g}",
             f"let settle_last = {last:.6g}",
             "stop when time > $&settle_check",
             f"tran {step} {last:.6g} 0 {largest}",
             "while settle_check < settle_last",
             f"  let settle_from = settle_check - {window:.6g}",
             f"  meas tran settle_span pp {vector} from=$&settle_from to=$&settle_check"]
    if quiet:
        lines.append(f"  let settle_quiet = settle_check - {quiet_time:.6g}")
        lines += [f"  meas tran settle_q{k} pp {name} from=$&settle_quiet to=$&settle_check"
                  for k, name in enumerate(quiet)]
        lines.append("  let settle_swing = " + " + ".join(f"settle_q{k}" for k in range(len(quiet))))
    else:
        lines.append("  let settle_swing = 0")
    lines += [f"  if settle_span < {hold:.6g}",
              f"    if settle_swing < {level:.6g}" if quiet else "    if settle_swing < 1",
              "      break",
              "    end",
              "  end",
              f"  let settle_check = settle_check + {window:.6g}",
              "  delete all",
              "  stop when time > $&settle_check",
              "  resume",
              "end"]
    return "\n".join(lines)


UNITS = [f"v(xdut.u{k})" for k in range(1, 7)]


def tc_point(code, temp):
    """VREF and the unit enables of the macro at TEMP with the word mapped straight to the units, from one
    run that ends once VREF holds within TC_HOLD over its last window and no unit has switched within
    TC_QUIET; the run is made again with a later release where the solver stopped."""
    level = float(env("SIGNOFF_DVDD")) / 2
    # the kit's npn stops the solver now and then where the units switch on (Q1 at the release, 120 C, tt),
    # and KLU stopped once on a trim level shifter before the release (slow_cold, -21 C); the run is made
    # again with a later release, the second time with Sparse
    for release, klu in zip(TC_RELEASES, (True, False, True)):
        first = release + TC_FIRST - TC_RELEASES[0]
        tokens = dict(settled_tokens(release),
                      SETTLE_TRAN=settle_tran("v(VREF)", first, TC_LAST, TC_WINDOW, 0.8 * TC_HOLD, UNITS, TC_QUIET,
                                              level))
        try:
            time, (vref, *units) = run("tc", f"tc_{temp}", code_params(code), temp=temp, controller=False,
                                       tokens=tokens, klu=klu)
        except RunError as error:
            if "timestep too small" not in str(error).lower() or release == TC_RELEASES[-1]:
                raise
            print(f"note: tc_{temp} stopped on a timestep too small with the units released at "
                  f"{release * 1e6:g} us{'' if klu else ' (Sparse)'}; run again")
            continue
        stop = time[-1]
        value = settled_value(time, vref, units, stop, after=release)
        if value is None:
            raise RunError(f"VREF did not settle by {stop * 1e6:.1f} us at {temp} C")
        return value, enables(time, units, stop)


def tc_macro_point(code, temp):
    """VREF and the unit enables of the whole macro with its controller at TEMP after a wake-up at CODE, from
    one run that ends once VREF holds within TC_HOLD over its last window after TC_MACRO_FIRST; READY must
    have risen before that window and no unit may have switched within TC_QUIET of the end."""
    level = float(env("SIGNOFF_DVDD")) / 2
    tokens = {"SETTLE_TRAN": settle_tran("v(VREF)", TC_MACRO_FIRST, TC_LAST, TC_WINDOW, 0.8 * TC_HOLD, UNITS,
                                         TC_QUIET, level)}
    time, (vref, ready, *units) = run("tc_macro", f"tc_macro_{temp}", code_params(code), temp=temp, tokens=tokens)
    stop = time[-1]
    t_ready = ready_time(time, ready, 1e-6)
    if t_ready > stop - TC_WINDOW:
        raise RunError(f"READY rose only at {t_ready * 1e6:.1f} us, inside the window that ends at {stop * 1e6:.1f} us")
    value = settled_value(time, vref, units, stop, after=t_ready)
    if value is None:
        raise RunError(f"VREF of the whole macro did not settle by {stop * 1e6:.1f} us at {temp} C")
    return value, enables(time, units, stop)


def temp_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp)}c"


def tc():
    code = trim_search()

    # two ngspice at a time, each on one thread: signoff runs eight benches side by side; the whole macro
    # goes first, as the longest run
    with concurrent.futures.ThreadPoolExecutor(TC_JOBS) as pool:
        macro = pool.submit(tc_macro_point, code, TC_MACRO_TEMP)
        points = list(pool.map(lambda temp: tc_point(code, temp), TC_TEMPS))
        macro_value, macro_word = macro.result()
    values = [value for value, _ in points]
    for temp, (value, word) in zip(TC_TEMPS, points):
        print(f"note: enables U1..U6 at {temp} C: {word}")
        print(f"vref_at_{temp_label(temp)}_v = {value:.6f}")
    print(f"tc_ppm = {measure.box_tc_ppm(TC_TEMPS, values):.3f}")

    # the whole macro at the hot end must give the same word and VREF
    value, word = points[TC_TEMPS.index(TC_MACRO_TEMP)]
    print(f"note: whole macro at {TC_MACRO_TEMP} C: {macro_value:.6f} V, enables {macro_word}")
    print(f"macro_word_mismatches = {sum(a != b for a, b in zip(word, macro_word))}")
    print(f"macro_vref_diff_mv = {abs(macro_value - value) * 1e3:.4f}")


def startup():
    code = trim_search()

    def one(label, tramp):
        stop = tramp + 81e-6
        time, (vref, ready) = run("startup", f"startup_{label}", dict(code_params(code), tramp=f"{tramp:g}"),
                                  tokens={"TSTOP": f"{stop:g}"})
        return measure.average(time, vref, stop - 5e-6, stop), measure.peak(time, vref, time[0], stop)

    # fast and slow AVDD ramps, one ngspice each, side by side
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, ("1us", "100us"), (1e-6, 100e-6)))
    for value, _ in results:
        print(f"vref_v = {value:.6f}")
    for _, peak in results:
        print(f"vref_peak_v = {peak:.6f}")


# the spread's sample: VREF averaged over a window in which it moves by at most SPREAD_HOLD
SPREAD_WINDOW = 5e-6
SPREAD_HOLD = 0.1e-3
SPREAD_FIRST = 20e-6
SPREAD_LAST = 150e-6


def spread():
    tokens = {"SETTLE_TRAN": settle_tran("v(VREF)", SPREAD_FIRST, SPREAD_LAST, SPREAD_WINDOW, 0.8 * SPREAD_HOLD)}
    tokens["KAPSEG_SETTLED"] = settled_top()
    time, (vref,) = run("spread", "spread", code_params(8), tokens=tokens, controller=False)
    window = (time[-1] - SPREAD_WINDOW, time[-1])
    moved = measure.span(time, vref, *window)
    print(f"vref_span_mv = {moved * 1e3:.4f}")
    if moved > SPREAD_HOLD:
        raise RunError(f"VREF moved {moved * 1e3:.3f} mV over {window[0] * 1e6:.1f} to {window[1] * 1e6:.1f} us, "
                       f"more than {SPREAD_HOLD * 1e3:g} mV")
    print(f"vref_v = {measure.average(time, vref, *window):.6f}")


# the opened loop's slow fall of VG (its start and end), the pin-current floor below which the loop
# counts as off, how far the AC operating point's VG and VREF may lie from the transient's end, and
# the largest current of the pinned operating point's pin
LOOP_SWEEP = (20e-6, 420e-6)
LOOP_FLOOR = 1e-9
LOOP_MATCH_V = 1e-3
LOOP_PIN_NA = 200


def nodesets(text):
    """.nodeset lines for every circuit node in ngspice's wrnodev output (.ic v(NODE) = VALUE lines);
    the devices' internal nodes, whose names hold '#', are left to the solver."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line)
        if match is None:
            raise RunError(f"unread line of node voltages: {line}")
        name, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise RunError(f"unread node voltage: {line}")
        if not np.isfinite(volts):
            raise RunError(f"node voltage is not finite: {line}")
        if "#" not in name:
            lines.append(f".nodeset v({name})={value}")
    if not lines:
        raise RunError("no node voltages to start the operating point from")
    return "\n".join(lines)


def printed(log, name):
    """The last value that an ngspice print command gave for NAME in LOG."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)", log, re.M)
    if not found:
        raise RunError(f"the deck printed no {name}")
    return float(found[-1])


def sweep_volts(time, vdd):
    """VG of the loop_sweep deck at each time: AVDD until 20 us, then falling to 0 V at 420 us."""
    if time[0] > LOOP_SWEEP[0] + 1e-9 or time[-1] < LOOP_SWEEP[1] - 1e-9:
        raise RunError(f"the sweep ran from {time[0] * 1e6:.1f} to {time[-1] * 1e6:.1f} us, "
                       f"not over {LOOP_SWEEP[0] * 1e6:g} to {LOOP_SWEEP[1] * 1e6:g} us")
    return vdd * (LOOP_SWEEP[1] - time) / (LOOP_SWEEP[1] - LOOP_SWEEP[0])


def pinned_ac(deck, code, vg):
    """DECK's AC run with VG pinned through a 1 TH inductor to the transient's VG; the pin must carry
    under LOOP_PIN_NA, which keeps the second stage's current within its linear range."""
    result = run(deck, deck, dict(code_params(code), vgstart=f"{vg:.9f}"), klu=False)
    log = (folder() / f"{deck}.log").read_text()
    pin = printed(log, "pin_na")
    if abs(pin) > LOOP_PIN_NA:
        raise PinError(f"the DC pin carries {pin:.1f} nA, over {LOOP_PIN_NA} nA")
    print(f"pin_na = {pin:.1f}")
    return result[0], result[1], log


def node_ac(node_deck, code, nodes, vg_end):
    """NODE_DECK's AC run from the transient's node voltages; its VG must lie within LOOP_MATCH_V of the
    transient's end."""
    freq, columns = run(node_deck, node_deck, code_params(code), tokens={"NODESETS": nodesets(nodes)}, klu=False)
    log = (folder() / f"{node_deck}.log").read_text()
    vg_offset = printed(log, "vg_op") - vg_end
    if abs(vg_offset) > LOOP_MATCH_V:
        raise RunError(f"the AC operating point is not the transient's: VG {vg_offset * 1e3:+.3f} mV from its end")
    print(f"vg_op_offset_mv = {vg_offset * 1e3:.4f}")
    return freq, columns, log


def closed_loop_ac(pin_deck, node_deck, code):
    """An AC run at the closed loop's operating point: NODE_DECK from the start-up transient's node voltages
    first, and PIN_DECK pinned to the transient's VG where that fails. Either operating point must hold VG
    and VREF within LOOP_MATCH_V of the transient's end. Returns the frequency and the deck's columns."""
    # the closed loop's state at the end of a start-up transient, as the operating point's starting guess
    nodes = folder() / "loop_start_nodes.txt"
    nodes.unlink(missing_ok=True)
    _, (vg_start, vref_start) = run("loop_start", "loop_start", code_params(code))
    if not nodes.exists():
        raise RunError("loop_start wrote no node voltages")
    # the node voltages first: where the pinned point failed, ngspice spent 860 s on it (tt)
    try:
        freq, columns, log = node_ac(node_deck, code, nodes.read_text(), vg_start[-1])
    except RunError as error:
        # ngspice's own lines stay in the deck's log: signoff reads an error line in the bench's output as its failure
        reason = "VG is not the transient's" if "not the transient's" in str(error) else f"see {node_deck}.log"
        print(f"note: the operating point from the transient's node voltages is not taken ({reason}); VG is pinned")
        freq, columns, log = pinned_ac(pin_deck, code, vg_start[-1])
    offset = printed(log, "vref_op") - vref_start[-1]
    if abs(offset) > LOOP_MATCH_V:
        raise RunError(f"the AC operating point is not the transient's: VREF {offset * 1e3:+.3f} mV from its end")
    print(f"vref_op_offset_mv = {offset * 1e3:.4f}")
    return freq, columns


def loop():
    code = trim_search()
    freq, (mag, phase) = closed_loop_ac("loop_pin", "loop", code)
    figures = measure.loop_margins(freq, mag, phase)
    for key in ("pm_deg", "gm_db", "ugf_hz", "f180_hz", "dc_gain_db", "p1_hz"):
        if np.isfinite(figures[key]):
            print(f"{key} = {figures[key]:.6g}")
        else:
            print(f"note: {key} is not reached in the sweep")
    vdd = float(env("SIGNOFF_VDD"))
    time, (current,) = run("loop_sweep", "loop_sweep", code_params(code))
    volts = sweep_volts(time, vdd)
    print(f"operating_points = {measure.count_operating_points(volts[::-1], current[::-1], LOOP_FLOOR)}")


# the wake bench's first AVDD ramp case (benches/runs/wake_ramp.sp): 0 V to the supply in 100 us
RAMP_TIME = WAKE_RAMP_TIMES[0]


def ramp_ac():
    """VREF's term in dAVDD/dt, as the offset it gives on the wake bench's 100 us ramp to the bench's
    supply, and the term of the OTA's input, TAPB - VBT, on the same ramp."""
    code = trim_search()
    freq, (real, imag, off_real, off_imag) = closed_loop_ac("ramp_ac", "ramp_ac_nodes", code)
    rate = float(env("SIGNOFF_VDD")) / RAMP_TIME
    term = measure.ramp_term(freq, real, imag)
    print(f"ramp_term_ns = {term * 1e9:.4f}")
    print(f"ramp_vref_mv = {term * rate * 1e3:.4f}")
    print(f"ramp_ota_offset_uv = {measure.ramp_term(freq, off_real, off_imag) * rate * 1e6:.2f}")


def wake_slow_ramp():
    """A 10 ms AVDD ramp on the whole macro with EN high; READY's time, VREF then and 100 us later."""
    code = trim_search()
    time, (vref, ready) = run("wake_slow_ramp", "wake_slow_ramp", code_params(code))
    t_ready, error = error_at_ready(time, vref, ready, WAKE_RAMP)
    print(f"ready_ms = {(t_ready - WAKE_RAMP) * 1e3:.4f}")
    print(f"vref_at_ready_v = {measure.value_at(time, vref, t_ready):.6f}")
    print(f"vref_later_v = {measure.value_at(time, vref, t_ready + 100e-6):.6f}")
    print(f"error_pct = {error:.4f}")


BENCHES = {"func": func, "loop": loop, "wake": wake, "iq": iq, "pd": pd, "line": line, "tc": tc, "startup": startup,
           "spread": spread, "trim_scan": trim_scan, "wake_slow_ramp": wake_slow_ramp,
           "ramp_ac": ramp_ac}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kapseg.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    return run_bench(BENCHES[argv[1]])


def run_bench(body, errors=(RunError, measure.MeasureError)):
    """Run BODY; print an error and return 1 if it raises one of ERRORS, else print the CPU seconds of
    every simulation and return 0."""
    try:
        body()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(longest_run_note(STATISTICS))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
