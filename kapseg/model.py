"""Model bench for signoff: block runs at the corner, the Verilog-A model fitted to them, and the model
against the whole macro on transistors at five temperatures, with the trim code of the 27 C search.

Every simulation runs inside this bench, each in its own ngspice process. Prints 'name = number'; any
failed run, fit or missing data exits non-zero.
"""
import concurrent.futures
import re
import subprocess
import sys

import numpy as np

from kapseg import bench, fit, measure
from kapseg.bench import ROOT, RunError, env, folder, run

# the core's fit: both ends, each side of every threshold and 27 C; units are switched on at the
# cold temperatures (cold units) and the hot ones (hot units)
FIT_TEMPS = [-40, -32, -24, -10, 10, 27, 60, 98, 112, 118, 125]
# each group in its turn-off order, the reverse of the order in which the comparators add its units, so
# every state on the way is one that a segment holds ({1, 2, 3}, {2, 3}, {3}; {4, 5, 6}, {4, 5}, {4})
COLD_UNITS = (1, 2, 3)
HOT_UNITS = (6, 5, 4)
COLD_BELOW = 10
HOT_ABOVE = 90

# the comparison: both ends, 27 C and two segment middles
COMPARE_TEMPS = [-40, -21, 27, 108, 125]

# model_core.sp: PD's fall, every unit off until UNITS_ON, then one group's units on together until
# UNITS_OFF, and off again one by one each UNIT_STEP, the last sample FINAL_HOLD after the last turn-off.
# A unit near its zero takes tens of microseconds to turn on, because its remainder node charges on the
# small remainder, but it turns off within a few. With the start-up of 6eceace, VREF at slow_cold still
# moved 1.2 mV from 60 to 70 us after PD's fall at 98 to 125 C, and at tt, -40 C it rang 0.33 mV below its
# first value 6 us after the last unit's turn-off and was 0.25 mV off at the 8 us sample (model_core,
# sign-off run on that tree), so every sample comes later than there.
# PD's fall and the largest step of each start, the later ones where the one before stopped
START_ATTEMPTS = ((2e-6, "0.5u"), (2.7e-6, "0.5u"), (3.4e-6, "0.2u"))
UNITS_ON = 90e-6
UNITS_OFF = 120e-6
UNIT_STEP = 12e-6
FINAL_HOLD = 30e-6
EDGE = 10e-9
SAMPLE = 1e-6
# VREF may move this much over the 2 us before a sample, as in the trim search
SETTLED = 0.1e-3

# model_comparator.sp runs one group of comparators at a temperature inside its thresholds
COMPARATOR_TEMPS = {COLD_UNITS: -14, HOT_UNITS: 102}

# four runs at a time: signoff starts this bench after the others, whose runs are ending by then
JOBS = 4
# READY's promise: VREF within 0.2 % of its final value
READY_ERROR = 0.002


def started_run(deck, name, code, temp, tokens):
    """run() of a deck that starts the analog part with PD's fall, again with a later fall where the
    solver stopped; returns the time, the columns and PD's fall."""
    # the kit's npn stops the solver now and then at one point of a start-up: at slow_cold it stopped at
    # 22 us whatever the largest step (model_core at -32 C, model_line at -40 C), and a later fall passed
    for pd_fall, step in START_ATTEMPTS:
        try:
            time, columns = run(deck, name, bench.code_params(code), temp=temp, controller=False,
                                tokens=dict(tokens, MAXSTEP=step, PD_FALL=f"{pd_fall:.9g}",
                                            PD_DONE=f"{pd_fall + 10e-9:.9g}"))
            return time, columns, pd_fall
        except RunError as error:
            if "timestep too small" not in str(error).lower() or pd_fall == START_ATTEMPTS[-1][0]:
                raise
            print(f"note: {name} stopped on a timestep too small with PD falling at {pd_fall * 1e6:g} us; "
                  f"run again")


def unit_tokens(group):
    """PWL tokens of the six units' enables: GROUP's units on together from UNITS_ON, then off one after
    another from UNITS_OFF, the others off; also TSTOP and the sample times (every unit off, every unit
    of the group on, then after each unit's turn-off)."""
    vdd = float(env("SIGNOFF_VDD"))
    tokens = {}
    for k in range(1, 7):
        if k in group:
            # turned on 1 us apart: three units at one instant stopped a run at 98 C on an npn's timestep
            on = UNITS_ON + group.index(k) * 1e-6
            off = UNITS_OFF + group.index(k) * UNIT_STEP
            tokens[f"UB{k}_PWL"] = (f"0 0 0.5u {vdd:g} {on:.9g} {vdd:g} {on + EDGE:.9g} 0 "
                                    f"{off:.9g} 0 {off + EDGE:.9g} {vdd:g}")
            tokens[f"U{k}_PWL"] = f"0 0 {on:.9g} 0 {on + EDGE:.9g} {vdd:g} {off:.9g} {vdd:g} {off + EDGE:.9g} 0"
        else:
            tokens[f"UB{k}_PWL"] = f"0 0 0.5u {vdd:g}"
            tokens[f"U{k}_PWL"] = "0 0"
    samples = [UNITS_ON]
    if group:
        samples += [UNITS_OFF + j * UNIT_STEP for j in range(len(group))]
        samples.append(UNITS_OFF + (len(group) - 1) * UNIT_STEP + FINAL_HOLD)
    # half a microsecond past the last sample, which the window's rounding needs
    tokens["TSTOP"] = f"{samples[-1] + 0.5e-6:.9g}"
    return tokens, samples


def group_at(temp):
    if temp <= COLD_BELOW:
        return COLD_UNITS
    if temp >= HOT_ABOVE:
        return HOT_UNITS
    return ()


def core_run(code, temp):
    """The analog part at TEMP with the units off and then one by one: VREF, the V_BE tap and the six
    ladder taps with every unit off, each unit's step of VREF, and the wake-up's times."""
    group = group_at(temp)
    tokens, samples = unit_tokens(group)
    time, (vref, vbt, *rest), pd_fall = started_run("model_core", f"model_core_{temp}", code, temp, tokens)
    taps, core_ok, nodes = rest[:6], rest[6], rest[7:]
    for t in samples:
        moved = measure.span(time, vref, t - 2 * SAMPLE, t)
        if moved > SETTLED:
            raise RunError(f"model_core at {temp} C: VREF moved {moved * 1e3:.3f} mV before its sample at "
                           f"{t * 1e6:g} us")
    values = [measure.average(time, vref, t - SAMPLE, t) for t in samples]
    if group and abs(values[-1] - values[0]) > SETTLED:
        raise RunError(f"model_core at {temp} C: VREF with every unit off again is {(values[-1] - values[0]) * 1e3:.3f} "
                       f"mV from its first value")
    off = samples[0]
    vdd = float(env("SIGNOFF_VDD"))
    result = {
        "vref": values[0],
        "vbt": measure.average(time, vbt, off - SAMPLE, off),
        "taps": [measure.average(time, tap, off - SAMPLE, off) for tap in taps],
        **{name: measure.average(time, node, off - SAMPLE, off) for name, node in zip(("va", "vb", "ve2"), nodes)},
        "steps": {k: values[j + 1] - values[j + 2] for j, k in enumerate(group)},
        "core_ok": measure.crossing_time(time, core_ok, vdd / 2, rising=True, after=pd_fall) - pd_fall,
        "settle": fit.settling_time(time, vref, values[0], READY_ERROR, pd_fall),
    }
    return result


def devices_run():
    """RC in ohms over temperature."""
    temps, (rc,) = run("model_devices", "model_devices", controller=False)
    if temps[0] > -40 + 1e-6 or temps[-1] < 125 - 1e-6:
        raise RunError("model_devices did not sweep -40 to 125 C")
    return temps, rc * 1e6


# the line bench's supplies
LINE_SUPPLIES = bench.LINE_SUPPLIES


def line_run(code, temp, supply):
    """VREF of the analog part started at AVDD SUPPLY, taken at UNITS_ON."""
    time, (vref,), _ = started_run("model_line", f"model_line_{supply:g}v", code, temp,
                                   {"SUPPLY": f"{supply:g}", "TSTOP": f"{UNITS_ON + 0.5e-6:.9g}"})
    if measure.span(time, vref, UNITS_ON - 2 * SAMPLE, UNITS_ON) > SETTLED:
        raise RunError(f"model_line: VREF not settled at AVDD {supply:g} V")
    return measure.average(time, vref, UNITS_ON - SAMPLE, UNITS_ON)


def supply_terms(values):
    """line (V/V) and line2 (V/V^2) of VREF at LINE_SUPPLIES, about the corner's supply."""
    vdd = float(env("SIGNOFF_VDD"))
    line2, line, _ = np.polyfit(np.asarray(LINE_SUPPLIES) - vdd, values, 2)
    return {"line": float(line), "line2": float(line2)}


def comparator_run(group, temp, levels):
    """Each comparator's trips at TEMP with INN at LEVELS: (rise, fall) of INP - INN, in V."""
    tokens = {f"CM{j + 1}": f"{level:.6f}" for j, level in enumerate(levels)}
    label = "cold" if group == COLD_UNITS else "hot"
    _, (ramp, *outputs) = run("model_comparator", f"model_comparator_{label}", temp=temp, tokens=tokens,
                              controller=False)
    vdd = float(env("SIGNOFF_VDD"))
    return [fit.trip_points(ramp, output, vdd) for output in outputs]


def ready_cycles(text=None):
    """Clock cycles from core_ok's rise to READY's: two of reset synchroniser, the hold-off, two equal
    samples and the settling count, from the controller's own parameters; half a cycle of phase added."""
    if text is None:
        text = (ROOT / "rtl" / "kapseg_ctrl.sv").read_text()
    found = {}
    for name in ("N_HOLD", "N_SETTLE"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if match is None:
            raise RunError(f"the controller sets no {name}")
        found[name] = int(match.group(1))
    return 2 + found["N_HOLD"] + 2 + found["N_SETTLE"] + 0.5


def compile_model():
    where = folder()
    target = where / "kapseg_model.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "kapseg.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RunError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def model_line(params):
    return " ".join(f"{key}={value:.10g}" for key, value in params.items())


def model_sweep(osdi, params, code, vdd, dvdd, name="model_sweep"):
    """VREF of the fitted model from -40 to 125 C in 1 K steps, EN high, at CODE and AVDD VDD."""
    where = folder()
    bits = " ".join(f"Vt{b} TRIM{b} 0 {dvdd * ((code >> b) & 1):g}\n" for b in range(4))
    deck = (f"Kapseg model: VREF from -40 to 125 C\n"
            f".model kapseg_model kapseg {model_line(params)}\n"
            f"Vavdd AVDD 0 {vdd:g}\nVdvdd DVDD 0 {dvdd:g}\nVen EN 0 {dvdd:g}\nVclk CLK 0 0\n"
            f"{bits}"
            f"NREF AVDD DVDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY kapseg_model\n"
            f"CLOAD VREF 0 2p\n"
            f".control\npre_osdi {osdi}\ndc temp -40 125 1\nwrdata {name}.txt v(VREF)\n.endc\n.end\n")
    bad = bench.simulate(where, name, deck)
    if bad:
        raise RunError(f"{name}: " + "; ".join(bad[:3]))
    temps, (vref,) = bench.read_wrdata(where / f"{name}.txt")
    if temps.size != 166:
        raise RunError(f"{name} gave {temps.size} temperatures, not 166")
    return temps, vref


def fit_model(code, search_codes, search_values, cores, temps_dev, rc_dev, supply, trips, wake):
    """Every parameter of model/kapseg.va, and notes on the fit's residuals."""
    params, notes = {}, []
    temps = np.array(FIT_TEMPS, dtype=float)
    column = {key: np.array([cores[t][key] for t in FIT_TEMPS]) for key in ("vref", "va", "vb", "ve2", "vbt")}

    # the core's own voltages: V_BE on A, the OTA's offset as B sees it, and the voltage across R1
    npn, residual = fit.fit_vbe(temps, column["va"])
    params.update(npn)
    notes.append(f"V_BE fit residual {residual * 1e6:.1f} uV")
    offset, residual = fit.fit_ota_offset(temps, column["vb"] - column["va"])
    params.update(offset)
    notes.append(f"OTA offset fit residual {residual * 1e6:.1f} uV")
    ptat, residual = fit.fit_ptat(temps, column["ve2"])
    params.update(ptat)
    notes.append(f"R1 voltage fit residual {residual * 1e6:.1f} uV")

    # VREF with every unit off on the measured voltages, and the trim's share of R1 per code
    core, residual = fit.fit_core(column["vb"], column["ve2"], column["vref"])
    params.update(core)
    notes.append(f"core fit residual {residual * 1e6:.1f} uV")
    params["code_fit"] = code
    ptat_27 = core["gain_ptat"] * fit.ptat([27], **ptat)[0]
    params["trim_step"], residual = fit.fit_trim(search_codes, search_values, code, ptat_27)
    notes.append(f"trim fit residual {residual * 1e6:.1f} uV")
    params["vdd_fit"] = float(env("SIGNOFF_VDD"))
    params.update(supply)

    resistor = fit.fit_resistor(temps_dev, rc_dev)
    params.update({"rc0": resistor["r0"], "rc_tc1": resistor["tc1"], "rc_tc2": resistor["tc2"]})

    # comparator thresholds: the V_BE tap less each ladder tap, against each trip
    for k in range(1, 7):
        tap = np.array([cores[t]["taps"][k - 1] for t in FIT_TEMPS])
        rise, fall = trips[k]
        # C_k falls as the die warms past tup and rises as it cools past tdown
        params[f"tup{k}"] = fit.crossing_temperature(temps, column["vbt"] - tap, fall)
        params[f"tdown{k}"] = fit.crossing_temperature(temps, column["vbt"] - tap, rise)

    # units on the model's own V(B) and V(R1), each current its step of VREF over RC
    def model_voltages(at):
        return fit.vbe(at, **npn) + fit.ota_offset(at, **offset), fit.ptat(at, **ptat)

    for k in range(1, 7):
        measured = [t for t in FIT_TEMPS if k in cores[t]["steps"]]
        steps = np.array([cores[t]["steps"][k] for t in measured])
        currents = steps / fit.resistor(measured, **resistor)
        ctat, ptat_values = model_voltages(measured)
        zero = 0.5 * (params[f"tup{k}"] + params[f"tdown{k}"])
        ctat_zero, ptat_zero = model_voltages([zero])
        unit = fit.fit_unit(currents, ctat, ptat_values, k in HOT_UNITS, zero=(ctat_zero[0], ptat_zero[0]))
        params[f"gp{k}"], params[f"gc{k}"] = unit["gp"], unit["gc"]

    params["t_core_ok"] = wake["core_ok"]
    # the model's output comes within 0.2 % of VREF when the analog part's does
    params["tau_core"] = params["tau_out"] = fit.two_lag_tau(wake["settle"], READY_ERROR)
    params["ready_cycles"] = ready_cycles()
    return params, notes


def model():
    # the 27 C search, as every bench finds its code
    search_codes = bench.TRIM_CODES
    search_values = bench.trim_transient("trim", search_codes)
    code, predicted = measure.nearest_trim_code(search_codes, search_values)
    print(f"trim_code = {code}")

    corner_temp = float(env("SIGNOFF_TEMP"))
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = {t: pool.submit(core_run, code, t) for t in FIT_TEMPS}
        devices = pool.submit(devices_run)
        lines = [pool.submit(line_run, code, corner_temp, supply) for supply in LINE_SUPPLIES]
        cores = {t: job.result() for t, job in jobs.items()}
        temps_dev, rc_dev = devices.result()

        # each comparator group at a temperature inside its thresholds, INN at its tap there
        trips = {}
        comparator_jobs = {}
        for group, temp in COMPARATOR_TEMPS.items():
            levels = [np.interp(temp, FIT_TEMPS, [cores[t]["taps"][k - 1] for t in FIT_TEMPS]) for k in group]
            comparator_jobs[group] = pool.submit(comparator_run, group, temp, levels)
        for group, job in comparator_jobs.items():
            for k, trip in zip(group, job.result()):
                trips[k] = trip
        supply = supply_terms([job.result() for job in lines])

    wake_temp = min(FIT_TEMPS, key=lambda t: abs(t - corner_temp))
    params, notes = fit_model(code, search_codes, search_values, cores, temps_dev, rc_dev, supply, trips,
                              cores[wake_temp])
    for note in notes:
        print(f"note: {note}")
    (folder() / "kapseg_model.params").write_text(model_line(params).replace(" ", "\n") + "\n")

    osdi = compile_model()
    vdd, dvdd = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_DVDD"))
    sweep_temps, sweep = model_sweep(osdi, params, code, vdd, dvdd)

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        transistors = [value for value, _ in pool.map(lambda t: bench.tc_point(code, t), COMPARE_TEMPS)]

    errors = []
    for temp, value in zip(COMPARE_TEMPS, transistors):
        model_value = float(np.interp(temp, sweep_temps, sweep))
        errors.append(model_value - value)
        label = bench.temp_label(temp)
        print(f"vref_transistors_at_{label}_v = {value:.6f}")
        print(f"vref_model_at_{label}_v = {model_value:.6f}")
    for k in range(1, 7):
        print(f"threshold_c{k}_c = {0.5 * (params[f'tup{k}'] + params[f'tdown{k}']):.2f}")
        print(f"hysteresis_c{k}_k = {params[f'tup{k}'] - params[f'tdown{k}']:.2f}")
    print(f"model_tc_ppm = {measure.box_tc_ppm(sweep_temps, sweep):.3f}")
    print(f"supply_slope_pct_per_v = {supply['line'] / np.mean(sweep) * 100:.4f}")
    print(f"ready_model_us = {(params['t_core_ok'] + params['ready_cycles'] * 1e-6) * 1e6:.2f}")
    print(f"error_mv = {max(abs(e) for e in errors) * 1e3:.4f}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m kapseg.model", file=sys.stderr)
        return 2
    return bench.run_bench(model, (RunError, measure.MeasureError, fit.FitError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
