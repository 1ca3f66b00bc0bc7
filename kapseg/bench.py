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


def run(deck, name, params=None, temp=None, tokens=None, controller=True):
    """Simulate benches/runs/DECK with the given .param values; return its wrdata file's columns."""
    where = folder()
    spiceinit(where)
    template = (RUNS / f"{deck}.sp").read_text().splitlines()
    head = [template[0],
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}",
            f".include {ROOT / 'ip' / 'kapseg.spice'}"]
    if controller:
        head.append(f'.model kapseg_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["{build_controller(where)}"])')
    head.append(".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16")
    if temp is not None:
        head.append(f".temp {temp:g}")
    for key, value in (params or {}).items():
        head.append(f".param {key}={value}")
    text = "\n".join(head + template[1:]) + "\n"
    text = text.replace("WRDATA_FILE", f"{name}.txt")
    for key, value in (tokens or {}).items():
        text = text.replace(key, value)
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


def simulate(where, name, text):
    """Write and run one deck; return the error lines of its log, or the exit code as one."""
    (where / f"{name}.sp").write_text(text)
    (where / f"{name}.txt").unlink(missing_ok=True)
    # no limit in seconds, which would fail a run on a busy machine: ngspice stops on its own step
    # and iteration counts, and signoff limits the bench as a whole
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (where / f"{name}.log").write_text(log)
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
WAKE_RAMP = 1e-6


def wake():
    code = trim_search()
    # the EN case and a 100 us AVDD ramp with EN already high, one ngspice each, side by side
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        en_case = pool.submit(run, "wake", "wake", code_params(code))
        ramp_case = pool.submit(run, "wake_ramp", "wake_ramp", code_params(code))
        time, (vref, ready, core_ok, drive) = en_case.result()
        ramp_time, (ramp_vref, ramp_ready, ramp_core_ok) = ramp_case.result()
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
    print(f"vref_peak_first_v = {measure.peak(time, vref, WAKE_FIRST, WAKE_OFF):.6f}")
    print(f"vref_peak_second_v = {measure.peak(time, vref, WAKE_SECOND, time[-1]):.6f}")
    print(f"vref_peak_ramp_v = {measure.peak(ramp_time, ramp_vref, ramp_time[0], ramp_time[-1]):.6f}")
    print(f"vref_jump_at_pd_mv = {jump * 1e3:.3f}")
    print(f"core_ok_first_us = {(core_ok_first - WAKE_FIRST) * 1e6:.3f}")
    print(f"ready_first_us = {(ready_first - WAKE_FIRST) * 1e6:.3f}")
    print(f"core_ok_second_us = {(core_ok_second - WAKE_SECOND) * 1e6:.3f}")
    print(f"ready_second_us = {(ready_second - WAKE_SECOND) * 1e6:.3f}")
    print(f"core_ok_ramp_us = {(core_ok_ramp - WAKE_RAMP) * 1e6:.3f}")
    print(f"ready_ramp_us = {(ramp_ready - WAKE_RAMP) * 1e6:.3f}")
    print(f"mirror_drive90_us = {(drive90 - WAKE_FIRST) * 1e6:.3f}")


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


def line():
    code = trim_search()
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


# both ends and the middle of each segment, where the corrected bow peaks; the comparator thresholds
# are at about -28, -14, 4, 87, 102 and 115 C (ip/ladder.spice), and each middle is rounded down
TC_TEMPS = [-40, -34, -21, -5, 45, 94, 108, 120, 125]
# two temperatures at a time; a run outside signoff may set another count in KAPSEG_TC_JOBS
TC_JOBS = int(os.environ.get("KAPSEG_TC_JOBS", "2"))
TC_QUIET = 15e-6
TC_HOLD = 0.2e-3


def tc_point(code, temp):
    """VREF of the whole macro at TEMP after a wake-up at CODE."""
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


def tc():
    code = trim_search()

    # two temperatures at a time, each ngspice on one thread: signoff runs eight benches side by side
    with concurrent.futures.ThreadPoolExecutor(TC_JOBS) as pool:
        values = list(pool.map(lambda temp: tc_point(code, temp), TC_TEMPS))
    for temp, value in zip(TC_TEMPS, values):
        print(f"vref_at_{'m' if temp < 0 else ''}{abs(temp)}c_v = {value:.6f}")
    print(f"tc_ppm = {measure.box_tc_ppm(TC_TEMPS, values):.3f}")


def startup():
    code = trim_search()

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
    result = run(deck, deck, dict(code_params(code), vgstart=f"{vg:.9f}"))
    log = (folder() / f"{deck}.log").read_text()
    pin = printed(log, "pin_na")
    if abs(pin) > LOOP_PIN_NA:
        raise PinError(f"the DC pin carries {pin:.1f} nA, over {LOOP_PIN_NA} nA")
    print(f"pin_na = {pin:.1f}")
    return result[0], result[1], log


def closed_loop_ac(pin_deck, node_deck, code):
    """An AC run at the closed loop's operating point: PIN_DECK pinned to the start-up transient's VG
    first, and NODE_DECK from the transient's node voltages where the pin fails. Either operating point
    must hold VG and VREF within LOOP_MATCH_V of the transient's end. Returns the frequency and the
    deck's columns."""
    # the closed loop's state at the end of a start-up transient, as the operating point's starting guess
    nodes = folder() / "loop_start_nodes.txt"
    nodes.unlink(missing_ok=True)
    _, (vg_start, vref_start) = run("loop_start", "loop_start", code_params(code))
    if not nodes.exists():
        raise RunError("loop_start wrote no node voltages")
    pinned = False
    try:
        freq, columns, log = pinned_ac(pin_deck, code, vg_start[-1])
    except PinError as error:
        print(f"note: the pinned operating point is not taken, {error}; it starts from the transient's node voltages")
    except RunError:
        # ngspice's own lines stay in the deck's log: signoff reads an error line in the bench's output as its failure
        print(f"note: ngspice found no pinned operating point ({pin_deck}.log); it starts from the transient's "
              f"node voltages")
    else:
        pinned = True
    if not pinned:
        freq, columns = run(node_deck, node_deck, code_params(code), tokens={"NODESETS": nodesets(nodes.read_text())})
        log = (folder() / f"{node_deck}.log").read_text()
        vg_offset = printed(log, "vg_op") - vg_start[-1]
        if abs(vg_offset) > LOOP_MATCH_V:
            raise RunError(f"the AC operating point is not the transient's: VG {vg_offset * 1e3:+.3f} mV from its end")
        print(f"vg_op_offset_mv = {vg_offset * 1e3:.4f}")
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
        print(f"{key} = {figures[key]:.6g}")
    vdd = float(env("SIGNOFF_VDD"))
    time, (current,) = run("loop_sweep", "loop_sweep", code_params(code))
    volts = sweep_volts(time, vdd)
    print(f"operating_points = {measure.count_operating_points(volts[::-1], current[::-1], LOOP_FLOOR)}")


# the wake bench's AVDD ramp case (benches/runs/wake_ramp.sp): 0 V to the supply in 100 us
RAMP_TIME = 100e-6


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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
