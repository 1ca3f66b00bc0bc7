import pathlib

import pytest

from kapseg import logic
from kapseg.bench import RunError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"
MAIN_NAMES = logic.MAIN[2]
RESET_NAMES = logic.RESET[2]

MAIN_TEXT = """case: ramp -40 to 125 C: u took the seven thermometer words in order
failure: stuck C1=1 at 27 C: u 000001 READY 0 on a word that is not a thermometer code at 9.5 us
case: stuck C1=1 at 27 C: word 111001, not a thermometer code (failed)
failure: EN low for 1 ns in HOLD: READY rose at edge 37 after the release, not at 36 at 12.5 us
cases = 17
failures = 2
"""

RESET_TEXT = """case: EN high from time zero: 321 checks, 7 unknown output bits
failure: EN high from time zero: 7 unknown output bits, the first at 0.000 us
case: clock stopped: 302 checks, 0 unknown output bits
cases = 2
checks = 623
unknown_outputs = 7
"""


def test_main_counts_known_answer():
    counts, failures = logic.parse(MAIN_TEXT, MAIN_NAMES, "failures")
    assert counts == {"cases": 17, "failures": 2}
    assert failures[1].startswith("EN low for 1 ns in HOLD")


def test_reset_counts_known_answer():
    counts, failures = logic.parse(RESET_TEXT, RESET_NAMES, "unknown_outputs")
    assert counts == {"cases": 2, "checks": 623, "unknown_outputs": 7}
    assert len(failures) == 1


def test_clean_run_reads_zero():
    text = "case: one\ncase: two\ncases = 2\nfailures = 0\n"
    assert logic.parse(text, MAIN_NAMES, "failures")[0]["failures"] == 0


@pytest.mark.parametrize("line", ["failures = two", "failures = 2.5", "failures = -1", "failures=2",
                                  "failures = ", "", "VCD info: dumpfile", "Case: capitalised"])
def test_garbled_line_fails(line):
    text = MAIN_TEXT.replace("failures = 2\n", f"{line}\nfailures = 2\n")
    with pytest.raises(RunError):
        logic.parse(text, MAIN_NAMES, "failures")


def test_garbled_count_in_place_of_the_count_fails():
    with pytest.raises(RunError):
        logic.parse(MAIN_TEXT.replace("failures = 2", "failures = 2 2"), MAIN_NAMES, "failures")


@pytest.mark.parametrize("name", ["failures", "cases"])
def test_missing_count_fails(name):
    text = "\n".join(line for line in MAIN_TEXT.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(RunError):
        logic.parse(text, MAIN_NAMES, "failures")


def test_count_printed_twice_fails():
    with pytest.raises(RunError):
        logic.parse(MAIN_TEXT + "failures = 2\n", MAIN_NAMES, "failures")
    with pytest.raises(RunError):
        logic.parse(RESET_TEXT + "unknown_outputs = 0\n", RESET_NAMES, "unknown_outputs")


def test_count_of_another_bench_fails():
    with pytest.raises(RunError):
        logic.parse(MAIN_TEXT + "unknown_outputs = 0\n", MAIN_NAMES, "failures")


def test_failure_lines_with_a_zero_count_fail():
    with pytest.raises(RunError):
        logic.parse(MAIN_TEXT.replace("failures = 2", "failures = 0"), MAIN_NAMES, "failures")


def test_count_without_failure_lines_fails():
    text = "\n".join(line for line in RESET_TEXT.splitlines() if not line.startswith("failure:"))
    with pytest.raises(RunError):
        logic.parse(text, RESET_NAMES, "unknown_outputs")


def test_bench_with_no_case_fails():
    with pytest.raises(RunError):
        logic.parse("cases = 0\nfailures = 0\n", MAIN_NAMES, "failures")
    with pytest.raises(RunError):
        logic.parse("cases = 1\nchecks = 0\nunknown_outputs = 0\n", RESET_NAMES, "unknown_outputs")


def test_main_prints_the_known_counts(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "BENCHES", CASES / "known")
    monkeypatch.setattr(logic, "RTL", CASES / "known" / "kapseg_ctrl.sv")
    assert logic.main(["logic", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if not line.startswith("note: ")]
    assert figures == ["failures = 3", "unknown_outputs = 5", "bench_cases = 4", "reset_cases = 2",
                       "reset_checks = 40"]
    assert sum(line.startswith("note: kapseg_ctrl_tb: ") for line in lines) == 3
    assert (tmp_path / "kapseg_ctrl_tb.log").exists()


def test_fatal_bench_fails_after_its_counts(tmp_path):
    with pytest.raises(RunError, match="vvp exited"):
        logic.run_bench(tmp_path, "fatal", [CASES / "fatal.sv"], MAIN_NAMES, "failures")


def test_bench_ending_without_its_count_fails(tmp_path):
    with pytest.raises(RunError, match="no failures"):
        logic.run_bench(tmp_path, "no_count", [CASES / "no_count.sv"], MAIN_NAMES, "failures")


def test_bench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(RunError, match="iverilog failed"):
        logic.run_bench(tmp_path, "broken", [CASES / "broken.sv"], MAIN_NAMES, "failures")


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic.main(["logic", str(tmp_path)]) == 1
    assert "iverilog is not installed" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic"]) == 1
