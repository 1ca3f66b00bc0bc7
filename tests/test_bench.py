import concurrent.futures
import pathlib
import subprocess

import numpy as np
import pytest

from kapseg import bench


@pytest.fixture
def dvdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")


def test_error_at_ready_known_step(dvdd):
    time = np.linspace(0, 200e-6, 20001)
    ready = np.where(time > 50e-6, 1.2, 0.0)
    # 1 % high at READY, settling to 1.000 V
    vref = 1.0 + 0.01 * np.exp(-(time - 50e-6) / 20e-6)
    t_ready, error = bench.error_at_ready(time, vref, ready)
    assert t_ready == pytest.approx(50e-6, abs=0.02e-6)
    final = 1.0 + 0.01 * np.exp(-5.0)
    assert error == pytest.approx((1.01 - final) / final * 100, rel=2e-3)


def test_error_at_ready_sign_free(dvdd):
    time = np.linspace(0, 200e-6, 20001)
    ready = np.where(time > 50e-6, 1.2, 0.0)
    low = 1.0 - 0.004 * np.exp(-(time - 50e-6) / 20e-6)
    assert bench.error_at_ready(time, low, ready)[1] == pytest.approx(0.4, rel=1e-2)


def test_error_at_ready_needs_100us_after(dvdd):
    time = np.linspace(0, 120e-6, 1201)
    ready = np.where(time > 50e-6, 1.2, 0.0)
    with pytest.raises(bench.RunError):
        bench.error_at_ready(time, np.ones_like(time), ready)


def test_ready_that_never_rises_fails(dvdd):
    time = np.linspace(0, 200e-6, 201)
    with pytest.raises(Exception):
        bench.error_at_ready(time, np.ones_like(time), np.zeros_like(time))


def test_missing_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.RunError):
        bench.folder()


def test_unknown_bench_is_refused(capsys):
    assert bench.main(["bench", "nosuchbench"]) == 2
    assert bench.main(["bench"]) == 2


def test_trim_stimulus_holds_each_code_until_its_sample():
    codes = [0, 8, 15, 5]
    tokens, samples = bench.trim_stimulus(codes, 30e-6, 20e-6)
    assert samples == pytest.approx([30.9e-6, 50.9e-6, 70.9e-6, 90.9e-6])
    assert float(tokens["TSTOP"]) == pytest.approx(91e-6)
    for bit in range(4):
        words = [float(w) for w in tokens[f"TRIM{bit}_PWL"].split()]
        times, levels = np.array(words[0::2]), np.array(words[1::2])
        assert np.all(np.diff(times) > 0)
        for code, sample in zip(codes, samples):
            assert np.interp(sample, times, levels) == pytest.approx(3.3 * ((code >> bit) & 1))
            # the bit has held its level for the whole settling window
            window = np.interp([sample - 2e-6, sample], times, levels)
            assert window[0] == window[1]
        assert levels[0] == 0.0


def test_draws_before_analog_copies_the_top_in_order():
    lines = bench.draws_before_analog().splitlines()
    assert lines[0] == "XLEN_DRAW 0 0 0 0 0 0 level_up"
    assert [line.split()[-1] for line in lines] == ["level_up"] * 5 + ["dvdd_sense"]


def test_draws_before_analog_needs_the_analog_part(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "kapseg.spice").write_text(".subckt kapseg A B\nX1 A B level_up\n.ends kapseg\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.RunError):
        bench.draws_before_analog()


def test_trim_search_picks_from_three_codes(monkeypatch, capsys):
    # VREF(code) = 0.7 + 24 / (84 - code): 0.98571 V at 0, 1.01579 V at 8, 1.04648 V at 15; 1.0 V near 3.8
    seen = []

    def fake_transient(name, codes):
        seen.append(list(codes))
        return [0.7 + 24 / (84 - c) for c in codes]
    monkeypatch.setattr(bench, "trim_transient", fake_transient)
    assert bench.trim_search() == 4
    assert seen == [list(bench.TRIM_CODES)] and len(bench.TRIM_CODES) == 3
    assert "trim_code = 4" in capsys.readouterr().out


def test_unsettled_trim_run_is_repeated_then_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stops = []

    def creeping(deck, name, tokens=None, controller=True):
        stop = float(tokens["TSTOP"])
        stops.append(stop)
        time = np.linspace(0, stop, 4001)
        return time, [1.0 + 20e-3 * time / stop]
    monkeypatch.setattr(bench, "run", creeping)
    with pytest.raises(bench.RunError):
        bench.trim_transient("trim", [0, 8, 15])
    assert len(stops) == 2 and stops[1] > stops[0]


def test_settled_trim_run_is_sampled_once(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []

    def steps(deck, name, tokens=None, controller=True):
        calls.append(name)
        _, samples = bench.trim_stimulus([0, 8, 15], *bench.TRIM_TIMES[0])
        time = np.linspace(0, float(tokens["TSTOP"]), 8001)
        vref = np.select([time < samples[0] + 0.1e-6, time < samples[1] + 0.1e-6], [0.95, 1.0], 1.05)
        return time, [vref]
    monkeypatch.setattr(bench, "run", steps)
    assert bench.trim_transient("trim", [0, 8, 15]) == pytest.approx([0.95, 1.0, 1.05])
    assert calls == ["trim"]


def test_loop_sweep_volts_fall_from_avdd_to_zero():
    start, stop = bench.LOOP_SWEEP
    time = np.linspace(start, stop, 401)
    volts = bench.sweep_volts(time, 3.3)
    assert volts[0] == pytest.approx(3.3) and volts[-1] == pytest.approx(0.0, abs=1e-9)
    assert volts[200] == pytest.approx(1.65)
    with pytest.raises(bench.RunError):
        bench.sweep_volts(np.linspace(start, stop / 2, 201), 3.3)
    with pytest.raises(bench.RunError):
        bench.sweep_volts(np.linspace(start + 5e-6, stop, 201), 3.3)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "run.txt"
    with pytest.raises(bench.RunError):
        bench.read_wrdata(path)
    path.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(bench.RunError):
        bench.read_wrdata(path)
    path.write_text("0 1\n1 x\n")
    with pytest.raises(bench.RunError):
        bench.read_wrdata(path)


def test_spiceinit_from_parallel_threads(tmp_path, monkeypatch):
    # the tc temperatures start in threads of one process; each must find a whole .spiceinit
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        list(pool.map(lambda _: bench.spiceinit(tmp_path), range(64)))
    text = (tmp_path / ".spiceinit").read_text()
    assert text.startswith("set num_threads=1\n") and "psp103.osdi" in text
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".spiceinit.")] == []


def test_controller_built_once_from_parallel_threads(tmp_path):
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        paths = list(pool.map(lambda _: bench.build_controller(tmp_path), range(8)))
    assert len(set(paths)) == 1 and paths[0].stat().st_size > 0
    assert [path.name for path in tmp_path.iterdir()] == ["kapseg_ctrl.vvp"]


def test_shorter_step_scales_only_the_largest_step():
    deck = "title\ntran 0.2u 70u 0 0.5u\nwrdata x.txt v(a)\n"
    assert bench.shorter_step(deck, 0.9) == "title\ntran 0.2u 70u 0 4.5e-07\nwrdata x.txt v(a)\n"
    assert "tran 0.2u 1m 0 1e-06" in bench.shorter_step("tran 0.2u 1m 0 2u", 0.5)


def test_shorter_step_needs_a_largest_step():
    with pytest.raises(bench.RunError):
        bench.shorter_step("title\ntran 0.2u 70u\n", 0.9)


def fake_ngspice(tmp_path, monkeypatch, logs):
    """ngspice replaced by a script that prints the next of LOGS and writes a small wrdata file."""
    decks = []

    def fake(command, cwd, **_):
        decks.append((pathlib.Path(cwd) / command[-1]).read_text())
        (pathlib.Path(cwd) / "run.txt").write_text("0 1\n1e-6 1\n")
        return subprocess.CompletedProcess(command, 0, logs[len(decks) - 1], "")

    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "PDK_ROOT": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench.subprocess, "run", fake)
    return decks


REVERSAL_LINE = "Error: time reversal (4.1507164e-05->4.150686441e-05) in Icarus Shim VPI!\n"


def test_time_reversal_is_run_again_with_a_shorter_step(tmp_path, monkeypatch, capsys):
    decks = fake_ngspice(tmp_path, monkeypatch, [REVERSAL_LINE, "done\n"])
    bench.run("func", "run", controller=False)
    assert len(decks) == 2 and "0 0.5u" in decks[0] and "0 4.5e-07" in decks[1]
    assert "time reversals in d_cosim" in capsys.readouterr().out


def test_time_reversal_again_takes_the_next_step(tmp_path, monkeypatch):
    decks = fake_ngspice(tmp_path, monkeypatch, [REVERSAL_LINE, REVERSAL_LINE, "done\n"])
    bench.run("func", "run", controller=False)
    assert len(decks) == 3 and "0 4.5e-07" in decks[1] and "0 3.75e-07" in decks[2]


def test_time_reversal_at_every_step_fails(tmp_path, monkeypatch):
    decks = fake_ngspice(tmp_path, monkeypatch, [REVERSAL_LINE] * 4)
    with pytest.raises(bench.RunError, match="time reversal"):
        bench.run("func", "run", controller=False)
    assert len(decks) == 4 and "0 3e-07" in decks[3]


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    decks = fake_ngspice(tmp_path, monkeypatch, [REVERSAL_LINE + "Error: timestep too small\n", "done\n"])
    with pytest.raises(bench.RunError, match="timestep too small"):
        bench.run("func", "run", controller=False)
    assert len(decks) == 1


@pytest.mark.parametrize("line", [
    "Instance: a.xdut.xctrl.acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 9/0.\n",
    "/tmp/sa/spec/wake/tt/kapseg_ctrl.vvp: Unable to open input file.\n",
])
def test_a_controller_that_did_not_load_fails_the_run(tmp_path, monkeypatch, line):
    decks = fake_ngspice(tmp_path, monkeypatch, [line, "done\n"])
    with pytest.raises(bench.RunError, match="co-simulator|Unable to open"):
        bench.run("func", "run", controller=False)
    assert len(decks) == 1


WRNODEV = """* Intermediate Transient Solution
* Circuit: loop start
* Recorded at simulation time: 0.00015
.ic v(vg) = 0.7652567
.ic v(xan.xcore.a) = 0.61
.ic v(n.xan.xcore.xm1.nsg13_hv_pmos#bi) = 1.8
.ic v(vavdd#branch) = -2e-06
******
"""


def test_nodesets_from_wrnodev_skip_internal_nodes():
    text = bench.nodesets(WRNODEV)
    assert text.splitlines() == [".nodeset v(vg)=0.7652567", ".nodeset v(xan.xcore.a)=0.61"]


@pytest.mark.parametrize("bad", ["", "* only a comment\n", ".ic v(vg) = lots\n", ".ic v(vg) = nan\n",
                                 ".ic vg 0.7\n"])
def test_nodesets_refuse_empty_or_garbled(bad):
    with pytest.raises(bench.RunError):
        bench.nodesets(bad)


def test_printed_takes_the_last_value():
    log = "vg_op = 7.0e-01\nx\nvg_op = 7.6527e-01\nvref_op = 9.9e-01\n"
    assert bench.printed(log, "vg_op") == pytest.approx(0.76527)
    with pytest.raises(bench.RunError):
        bench.printed(log, "pin_na")


def test_loop_takes_the_node_voltages_first(tmp_path, monkeypatch, capsys):
    """An operating point from the node voltages that ngspice finds is taken, and the pin is never run."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(bench, "trim_search", lambda: 8)
    freq = np.logspace(1, 8, 300)
    gain = 1e4 / (1 + 1j * freq / 10) / (1 + 1j * freq / 3e5)
    sweep = np.linspace(20e-6, 420e-6, 50)

    def fake(deck, name, params=None, tokens=None, **_):
        if deck == "loop_start":
            (tmp_path / "loop_start_nodes.txt").write_text(".ic v(vg) = 0.765\n")
            return np.array([0.0, 1.0]), [np.array([0.7, 0.765]), np.array([0.9, 1.0])]
        if deck == "loop_pin":
            raise AssertionError("the pin was run")
        if deck == "loop":
            assert ".nodeset v(vg)=0.765" in tokens["NODESETS"]
            (tmp_path / "loop.log").write_text("vg_op = 0.76501\nvref_op = 1.0001\n")
            return freq, [20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))]
        return sweep, [np.where(sweep < 220e-6, -1e-8, 1e-8)]

    monkeypatch.setattr(bench, "run", fake)
    bench.loop()
    out = capsys.readouterr().out
    assert "error" not in out.lower() and "vg_op_offset_mv = 0.0100" in out and "operating_points = 1" in out


def test_ramp_ac_prints_the_offset_on_the_wake_ramp(tmp_path, monkeypatch, capsys):
    """A response of 1e-3 + 5e-8 s at VREF and 2e-9 s at the OTA's input, pinned: on 3.3 V in 100 us
    (33,000 V/s) VREF is 1.65 mV off and the input 66 uV."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(bench, "trim_search", lambda: 9)
    freq = np.logspace(2, 6, 41)
    s = 2j * np.pi * freq
    vref, off = 1e-3 + 5e-8 * s, 2e-9 * s

    def fake(deck, name, params=None, tokens=None, **_):
        if deck == "loop_start":
            (tmp_path / "loop_start_nodes.txt").write_text(".ic v(vg) = 2.3\n")
            return np.array([0.0, 1.0]), [np.array([2.0, 2.3]), np.array([0.9, 1.0])]
        if deck == "ramp_ac_nodes":
            raise bench.RunError("ramp_ac_nodes: Error: Transient op failed, timestep too small")
        assert deck == "ramp_ac" and params["vgstart"] == "2.300000000"
        (tmp_path / "ramp_ac.log").write_text("pin_na = 12.0\nvref_op = 1.0002\n")
        return freq, [vref.real, vref.imag, off.real, off.imag]

    monkeypatch.setattr(bench, "run", fake)
    bench.ramp_ac()
    out = capsys.readouterr().out
    assert "ramp_vref_mv = 1.6500" in out and "ramp_ota_offset_uv = 66.00" in out and "pin_na = 12.0" in out
    # the node voltages' failure is a note, with no error line of ngspice, which signoff would read
    assert "error" not in out.lower() and "VG is pinned" in out


def test_settled_top_swaps_only_the_controller():
    top = bench.settled_top()
    source = (bench.ROOT / "ip" / "kapseg.spice").read_text()
    assert top.startswith(".subckt kapseg_settled ") and top.rstrip().endswith(".ends kapseg_settled")
    lines = [line for line in top.splitlines() if line.startswith("XCTRL")]
    assert len(lines) == 1 and lines[0].split()[-1] == "ctrl_settled"
    # every other instance as in the top level
    others = [line for line in top.splitlines()[1:-1] if not line.startswith("XCTRL")]
    assert all(line in source for line in others)
    assert "XAN " in top and "XLU6 " in top


def test_settled_top_needs_one_controller(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "kapseg.spice").write_text(".subckt kapseg A B\nXAN A B kapseg_analog\n.ends kapseg\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.RunError, match="controller"):
        bench.settled_top()
    (tmp_path / "ip" / "kapseg.spice").write_text("* no top\n")
    with pytest.raises(bench.RunError, match="no subcircuit"):
        bench.settled_top()


RUSAGE_LOG = """Transient iterations = 10
Transient timepoints = 5
Rejected timepoints = 1
Total analysis time (seconds) = 0.5
Transient iterations = 10851
Transient timepoints = 3135
Accepted timepoints = 2185
Rejected timepoints = 950
Total analysis time (seconds) = 88.9005
Transient iterations for the last time point = 0
"""


def test_solver_statistics_take_the_last_rusage():
    counts = bench.solver_statistics(RUSAGE_LOG)
    assert counts == {"analysis_s": 88.9005, "timepoints": 3135, "rejected": 950, "iterations": 10851}


def test_solver_statistics_absent_or_garbled():
    assert bench.solver_statistics("no statistics here\n") is None
    with pytest.raises(bench.RunError, match="unread"):
        bench.solver_statistics(RUSAGE_LOG.replace("= 3135", "= many"))
    with pytest.raises(bench.RunError, match="Rejected timepoints"):
        bench.solver_statistics("".join(line + "\n" for line in RUSAGE_LOG.splitlines() if "Rejected" not in line))


def test_longest_run_note_in_either_order():
    short = ("short", {"analysis_s": 10.0, "timepoints": 100, "rejected": 1, "iterations": 400})
    long = ("long", {"analysis_s": 90.0, "timepoints": 3000, "rejected": 900, "iterations": 11000})
    for runs in ([short, long], [long, short]):
        note = bench.longest_run_note(runs)
        assert note.startswith("note: longest run long: 90.0 s") and "900 rejected" in note
    assert "no run" in bench.longest_run_note([])


def test_settle_tran_pauses_and_stops_on_its_window():
    text = bench.settle_tran("v(VREF)", 20e-6, 150e-6, 5e-6, 1.6e-5)
    assert "tran 0.2u 0.00015 0 0.5u" in text
    assert "let settle_check = 2e-05" in text and "stop when time > $&settle_check" in text
    assert "meas tran settle_span pp v(VREF) from=$&settle_from to=$&settle_check" in text
    assert "if settle_span < 1.6e-05" in text and "resume" in text
    assert "let settle_from = settle_check - 5e-06" in text


def flat_with_units(toggle_at=None, drift=0.0):
    time = np.linspace(0, 60e-6, 6001)
    vref = 1.0 + drift * time / 60e-6
    units = [np.zeros_like(time) for _ in range(6)]
    units[3] = np.full_like(time, 1.2)
    if toggle_at is not None:
        units[0] = np.where(time > toggle_at, 1.2, 0.0)
    return time, vref, units


def test_settled_value_known_answer(dvdd):
    time, vref, units = flat_with_units()
    assert bench.settled_value(time, vref + 0.25, units, 60e-6) == pytest.approx(1.25, abs=1e-9)
    assert bench.enables(time, units, 60e-6) == "000100"


def test_settled_value_refuses_a_late_switch_or_a_drift(dvdd):
    time, vref, units = flat_with_units(toggle_at=52e-6)
    assert bench.settled_value(time, vref, units, 60e-6) is None
    time, vref, units = flat_with_units(toggle_at=45e-6)
    assert bench.settled_value(time, vref, units, 60e-6) == pytest.approx(1.0)
    # 0.1 mV over 60 us is 8 uV over the window, 0.5 mV is 42 uV
    time, vref, units = flat_with_units(drift=0.1e-3)
    assert bench.settled_value(time, vref, units, 60e-6) is not None
    time, vref, units = flat_with_units(drift=0.5e-3)
    assert bench.settled_value(time, vref, units, 60e-6) is None


def test_spread_fails_a_sample_still_moving(monkeypatch, capsys):
    time = np.linspace(0, 40e-6, 4001)
    moving = 1.0 + 20e-3 * np.exp(-time / 10e-6)
    monkeypatch.setattr(bench, "run", lambda *args, **kwargs: (time, [moving]))
    with pytest.raises(bench.RunError, match="moved"):
        bench.spread()
    assert "vref_v" not in capsys.readouterr().out
    still = 1.0 + 2e-3 * np.exp(-time / 2e-6)
    monkeypatch.setattr(bench, "run", lambda *args, **kwargs: (time, [still]))
    bench.spread()
    out = capsys.readouterr().out
    assert "vref_v = 1.000000" in out and "vref_span_mv = 0.0" in out


def test_tc_holds_the_whole_macro_against_the_short_run(monkeypatch, capsys):
    monkeypatch.setattr(bench, "trim_search", lambda: 8)
    words = {t: ("111000" if t < -28 else "000111" if t > 115 else "000000") for t in bench.TC_TEMPS}
    monkeypatch.setattr(bench, "tc_point", lambda code, temp: (1.0 + 1e-6 * temp, words[temp]))
    monkeypatch.setattr(bench, "tc_macro_point", lambda code, temp: (1.0 + 1e-6 * temp + 0.03e-3, "000011"))
    bench.tc()
    out = capsys.readouterr().out
    assert "macro_word_mismatches = 1" in out and "macro_vref_diff_mv = 0.0300" in out
    assert "vref_at_m40c_v = 0.999960" in out and "vref_at_125c_v = 1.000125" in out
    # a straight line of 1 ppm/C
    assert "tc_ppm = 1.000" in out


def test_startup_prints_each_ramps_value_and_peak(monkeypatch, capsys):
    monkeypatch.setattr(bench, "trim_search", lambda: 8)

    def fake_run(deck, name, params, tokens):
        stop = float(tokens["TSTOP"])
        time = np.linspace(0, stop, 20001)
        # a 1.30 V peak on the fast ramp, 1.02 V on the slow one, both settling to 1.000 V
        height = 0.30 if name.endswith("1us") else 0.02
        vref = np.where(time > 5e-6, 1.0 + height * np.exp(-(time - 5e-6) / 5e-6), time / 5e-6 * (1 + height))
        return time, [vref, np.zeros_like(time)]

    monkeypatch.setattr(bench, "run", fake_run)
    bench.startup()
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if line.startswith("vref_v")] == ["vref_v = 1.000000"] * 2
    peaks = [float(line.split("=")[1]) for line in out if line.startswith("vref_peak_v")]
    assert peaks == [pytest.approx(1.30, abs=1e-3), pytest.approx(1.02, abs=1e-4)]


def test_transients_take_klu_and_operating_points_sparse(tmp_path, monkeypatch):
    decks = fake_ngspice(tmp_path, monkeypatch, ["done\n", "done\n"])
    bench.run("func", "run", controller=False)
    bench.run("func", "run", controller=False, klu=False)
    options = [[line for line in deck.splitlines() if line.startswith(".options method=gear")] for deck in decks]
    assert options[0] == [".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 klu"]
    assert options[1] == [".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"]


def test_settle_tran_waits_for_quiet_units():
    text = bench.settle_tran("v(VREF)", 40e-6, 150e-6, 5e-6, 1.6e-5, ["v(xdut.u1)", "v(xdut.u2)"], 10e-6, 0.6)
    assert "let settle_quiet = settle_check - 1e-05" in text
    assert "meas tran settle_q1 pp v(xdut.u2) from=$&settle_quiet to=$&settle_check" in text
    assert "let settle_swing = settle_q0 + settle_q1" in text
    assert "    if settle_swing < 0.6" in text


def test_loop_pins_vg_where_the_node_voltages_land_elsewhere(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    monkeypatch.setattr(bench, "trim_search", lambda: 8)
    freq = np.logspace(1, 8, 300)
    gain = 1e4 / (1 + 1j * freq / 10) / (1 + 1j * freq / 3e5)
    mag, phase = 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))
    runs = []

    def fake(deck, name, params=None, tokens=None, **_):
        runs.append(deck)
        if deck == "loop_start":
            (tmp_path / "loop_start_nodes.txt").write_text(".ic v(vg) = 2.5\n")
            return np.array([0.0, 1.0]), [np.array([2.6, 2.5]), np.array([0.9, 1.0])]
        if deck == "loop":
            # the zero-current state: VG near AVDD
            (tmp_path / "loop.log").write_text("vg_op = 3.55\nvref_op = 0.0\n")
            return freq, [mag, phase]
        if deck == "loop_pin":
            (tmp_path / "loop_pin.log").write_text("pin_na = 3.0\nvref_op = 1.0002\n")
            return freq, [mag, phase]
        sweep = np.linspace(20e-6, 420e-6, 50)
        return sweep, [np.where(sweep < 220e-6, -1e-8, 1e-8)]

    monkeypatch.setattr(bench, "run", fake)
    bench.loop()
    out = capsys.readouterr().out
    assert runs[:4] == ["trim", "loop_start", "loop", "loop_pin"] or runs[:3] == ["loop_start", "loop", "loop_pin"]
    assert "VG is not the transient's" in out and "pin_na = 3.0" in out and "vref_op_offset_mv = 0.2000" in out


def test_tc_point_runs_again_after_a_timestep_stop(monkeypatch, capsys, dvdd):
    calls = []
    time = np.linspace(0, 60e-6, 6001)
    units = [np.zeros_like(time)] * 3 + [np.full_like(time, 1.2)] * 3

    def fake(deck, name, params=None, temp=None, controller=True, tokens=None, klu=True):
        calls.append((tokens["TC_RELEASE"], klu))
        if len(calls) == 1:
            raise bench.RunError("tc_120: doAnalyses: TRAN:  Timestep too small; time = 3.0003e-05")
        return time, [np.full_like(time, 0.9993)] + units

    monkeypatch.setattr(bench, "run", fake)
    assert bench.tc_point(9, 120) == (pytest.approx(0.9993), "000111")
    assert calls == [("3e-05", True), ("3.3e-05", False)] and "run again" in capsys.readouterr().out
    monkeypatch.setattr(bench, "run", lambda *a, **k: (_ for _ in ()).throw(bench.RunError("Error: singular")))
    with pytest.raises(bench.RunError, match="singular"):
        bench.tc_point(9, 120)


def test_a_failed_initial_point_is_run_again_with_sparse(tmp_path, monkeypatch, capsys):
    failed = "Transient solution failed -\nError: no such vector v(VREF)\n"
    decks = fake_ngspice(tmp_path, monkeypatch, [failed, "done\n"])
    bench.run("func", "run", controller=False)
    assert len(decks) == 2 and " klu\n" in decks[0] and " klu\n" not in decks[1]
    assert "run again with Sparse" in capsys.readouterr().out


def test_an_initial_point_that_sparse_cannot_solve_fails(tmp_path, monkeypatch):
    failed = "Transient solution failed -\nError: no such vector v(VREF)\n"
    fake_ngspice(tmp_path, monkeypatch, [failed, failed])
    with pytest.raises(bench.RunError, match="no such vector"):
        bench.run("func", "run", controller=False)

def staircase(time, edges, levels):
    """LEVELS[k] from EDGES[k - 1] on, LEVELS[0] before the first edge."""
    out = np.full_like(time, levels[0])
    for edge, level in zip(edges, levels[1:]):
        out[time >= edge] = level
    return out


def fake_line_run(calls, ready_at, tail=0.0):
    """Steps of AVDD and VREF at the line bench's own times; TAIL (V) is a recovery that decays with a
    20 us time constant after each ramp."""
    def fake(deck, name, params=None, tokens=None, controller=True, **_):
        calls.append({"deck": deck, "tokens": tokens, "controller": controller})
        _, ends = bench.line_stimulus()
        edges = [end + bench.LINE_RAMP / 2 for end in ends[:-1]]
        time = np.linspace(0, ends[-1], 76001)
        avdd = staircase(time, edges, (1.8, 2.4, 3.0, 3.6))
        vref = staircase(time, edges, (1.000, 0.999, 0.9995, 0.9992))
        for edge in edges:
            vref = vref - np.where(time > edge, tail * np.exp(-(time - edge) / 20e-6), 0.0)
        ready = np.where(time > ready_at, 1.2, 0.0)
        return time, [vref, ready, avdd]
    return fake


def test_line_reads_each_supply_step_of_the_settled_top(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setattr(bench, "trim_search", lambda: 9)
    monkeypatch.setattr(bench, "settled_top", lambda: ".subckt kapseg_settled\n.ends kapseg_settled")
    calls = []
    monkeypatch.setattr(bench, "run", fake_line_run(calls, 40e-6))
    bench.line()
    out = capsys.readouterr().out
    # the analog part with ctrl_settled, released at the first tc release
    assert calls[0]["controller"] is False and "kapseg_settled" in calls[0]["tokens"]["KAPSEG_SETTLED"]
    assert float(calls[0]["tokens"]["TC_RELEASE"]) == pytest.approx(bench.TC_RELEASES[0])
    for name, value in (("18", "1.000000"), ("24", "0.999000"), ("30", "0.999500"), ("36", "0.999200")):
        assert f"vref_at_{name}dv_v = {value}" in out
    # 1 mV over 1.8 V about a mean of 0.999425 V; the largest step is 1 mV over 0.6 V
    assert "reg_pct_per_v = 0.0556" in out
    assert "max_slope_pct_per_v = 0.1668" in out
    assert "vref_span_at_36dv_mv = 0.0000" in out
    # the stimulus the deck gets holds each supply for LINE_HOLD after its ramp
    pwl, ends = bench.line_stimulus()
    assert calls[0]["tokens"]["AVDD_PWL"] == pwl and float(calls[0]["tokens"]["TSTOP"]) == pytest.approx(ends[-1])
    assert pwl.split()[-2:] == [f"{ends[-2] + bench.LINE_RAMP:.9g}", "3.6"]


def test_line_fails_where_vref_still_recovers_from_a_ramp(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setattr(bench, "trim_search", lambda: 9)
    monkeypatch.setattr(bench, "settled_top", lambda: "")
    # 20 mV that decays with 20 us: 0.22 mV left at the hold's end, 0.05 mV of it moving in the window
    monkeypatch.setattr(bench, "run", fake_line_run([], 40e-6, tail=20e-3))
    bench.line()
    assert "reg_pct_per_v" in capsys.readouterr().out
    # 200 mV: 2.2 mV left, 0.49 mV moving in the window
    monkeypatch.setattr(bench, "run", fake_line_run([], 40e-6, tail=200e-3))
    with pytest.raises(bench.RunError, match="moved more than 0.1 mV .* at AVDD 2.4, 3.0, 3.6 V"):
        bench.line()
    assert "reg_pct_per_v" not in capsys.readouterr().out


def test_line_fails_where_ready_comes_late(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setattr(bench, "trim_search", lambda: 9)
    monkeypatch.setattr(bench, "settled_top", lambda: "")
    monkeypatch.setattr(bench, "run", fake_line_run([], 78e-6))
    with pytest.raises(bench.RunError, match="READY rose only at 78"):
        bench.line()
    assert "reg_pct_per_v" not in capsys.readouterr().out


def test_spread_runs_the_settled_top_with_every_unit_off(monkeypatch, capsys):
    monkeypatch.setattr(bench, "settled_top", lambda: ".subckt kapseg_settled\n.ends kapseg_settled")
    calls = []

    def fake(deck, name, params=None, tokens=None, controller=True, **_):
        calls.append((deck, params, tokens, controller))
        time = np.linspace(0, 40e-6, 4001)
        return time, [0.97 + 1e-3 * np.exp(-time / 2e-6)]

    monkeypatch.setattr(bench, "run", fake)
    bench.spread()
    deck, params, tokens, controller = calls[0]
    assert deck == "spread" and params == {"code": 8} and controller is False
    assert "kapseg_settled" in tokens["KAPSEG_SETTLED"]
    assert "vref_v = 0.970000" in capsys.readouterr().out


def _ramp_case(tramp, ready_at, dip_at, dip):
    """A ramp run's VREF at 1 V with a Gaussian dip of DIP volts at DIP_AT, and READY rising at READY_AT."""
    time = np.linspace(0, bench.WAKE_RAMP + tramp + bench.WAKE_RAMP_HOLD + 30e-6, 40001)
    vref = 1.0 - dip * np.exp(-((time - dip_at) / 2e-6) ** 2)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    return time, vref, ready


def test_ramp_hold_error_takes_the_dip_after_ready_only(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    # a 5 mV dip at the ramp's end, after READY: 0.5 %
    time, vref, ready = _ramp_case(200e-6, 150e-6, 201e-6, 5e-3)
    t_ready, error, _ = bench.ramp_hold_error(time, vref, ready, 200e-6)
    assert t_ready == pytest.approx(150e-6, abs=0.1e-6)
    assert error == pytest.approx(0.5, rel=1e-3)
    # the same dip before READY does not count
    time, vref, ready = _ramp_case(200e-6, 210e-6, 201e-6, 5e-3)
    assert bench.ramp_hold_error(time, vref, ready, 200e-6)[1] < 0.01
    # a dip 115 us after the end of a 100 us ramp lies after the held window's end at 201 us, and one
    # 89 us after it inside, with VREF settled again before the window's end
    time, vref, ready = _ramp_case(100e-6, 80e-6, 216e-6, 5e-3)
    assert bench.ramp_hold_error(time, vref, ready, 100e-6)[1] < 0.01
    time, vref, ready = _ramp_case(100e-6, 80e-6, 190e-6, 5e-3)
    assert bench.ramp_hold_error(time, vref, ready, 100e-6)[1] == pytest.approx(0.5, rel=1e-3)
    # a dip centred 5 us before the window's end leaves VREF moving there: no final value to hold it to
    time, vref, ready = _ramp_case(100e-6, 80e-6, 196e-6, 5e-3)
    with pytest.raises(bench.RunError):
        bench.ramp_hold_error(time, vref, ready, 100e-6)


def test_ramp_hold_error_fails_without_ready_in_the_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    # READY at 201.5 us, after the window's end at 201 us
    time, vref, ready = _ramp_case(100e-6, 201.5e-6, 150e-6, 1e-3)
    with pytest.raises(bench.RunError):
        bench.ramp_hold_error(time, vref, ready, 100e-6)
    # READY never rises
    time, vref, _ = _ramp_case(100e-6, 80e-6, 150e-6, 1e-3)
    with pytest.raises(ValueError):
        bench.ramp_hold_error(time, vref, np.zeros_like(time), 100e-6)


def test_ramp_hold_error_refuses_an_unsettled_final_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    # VREF still rising 0.05 mV/us at the window's end: 0.25 mV over the last 5 us
    time, vref, ready = _ramp_case(100e-6, 80e-6, 150e-6, 1e-3)
    drifting = vref + 50.0 * time
    with pytest.raises(bench.RunError):
        bench.ramp_hold_error(time, drifting, ready, 100e-6)
    # a settled run prints its span: the dip's tail leaves well under 0.1 mV there
    assert bench.ramp_hold_error(time, vref, ready, 100e-6)[2] < 1e-6
