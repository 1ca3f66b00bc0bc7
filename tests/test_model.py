import numpy as np
import pytest

from kapseg import model
from kapseg.bench import ROOT, RunError

HEADER = """module kapseg_ctrl #(
    parameter int N_HOLD = {hold},
    parameter int N_SETTLE = {settle}
) (
"""


def pwl(text, at):
    """Value of a PWL token string at time AT."""
    numbers = [float(token[:-1]) * 1e-6 if token.endswith("u") else float(token) for token in text.split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times == sorted(times)
    return float(np.interp(at, times, values))


def units_on(tokens, at, vdd):
    on = set()
    for k in range(1, 7):
        enable, enable_bar = pwl(tokens[f"U{k}_PWL"], at), pwl(tokens[f"UB{k}_PWL"], at)
        assert {enable, enable_bar} == {0.0, vdd}
        if enable == vdd:
            on.add(k)
    return on


def test_hot_group_on_together_then_off_in_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    tokens, samples = model.unit_tokens(model.HOT_UNITS)
    on, off, step = model.UNITS_ON, model.UNITS_OFF, model.UNIT_STEP
    last = off + 2 * step + model.FINAL_HOLD
    assert samples == pytest.approx([on, off, off + step, off + 2 * step, last], abs=1e-12)
    assert float(tokens["TSTOP"]) == pytest.approx(last + 0.5e-6, abs=1e-12)
    # the last unit is off for the whole hold before the last sample
    assert units_on(tokens, last - model.FINAL_HOLD + 0.5e-6, 3.3) == set()

    # middle of each sample's window: off in the reverse of the order that warming adds them
    expected = [set(), {4, 5, 6}, {4, 5}, {4}, set()]
    for t, units in zip(samples, expected):
        assert units_on(tokens, t - 0.5e-6, 3.3) == units

    # turned on 1 us apart
    assert units_on(tokens, on + 0.5e-6, 3.3) == {6}
    assert units_on(tokens, on + 1.5e-6, 3.3) == {5, 6}
    assert units_on(tokens, on + 2.5e-6, 3.3) == {4, 5, 6}


def test_cold_group_at_its_own_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    tokens, samples = model.unit_tokens(model.COLD_UNITS)
    expected = [set(), {1, 2, 3}, {2, 3}, {3}, set()]
    for t, on in zip(samples, expected):
        assert units_on(tokens, t - 0.5e-6, 1.8) == on
    assert pwl(tokens["UB4_PWL"], 1e-6) == 1.8


def test_no_group_samples_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    tokens, samples = model.unit_tokens(())
    assert samples == [model.UNITS_ON]
    assert float(tokens["TSTOP"]) == pytest.approx(model.UNITS_ON + 0.5e-6, abs=1e-12)
    for t in (1e-6, 50e-6, model.UNITS_ON):
        assert units_on(tokens, t, 3.3) == set()


def test_unit_tokens_need_the_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RunError):
        model.unit_tokens(model.HOT_UNITS)


@pytest.mark.parametrize("temp, group", [
    (-40, model.COLD_UNITS), (10, model.COLD_UNITS), (11, ()), (27, ()), (89, ()),
    (90, model.HOT_UNITS), (125, model.HOT_UNITS)])
def test_group_at(temp, group):
    assert model.group_at(temp) == group


def test_comparator_temperatures_lie_in_their_groups():
    for group, temp in model.COMPARATOR_TEMPS.items():
        assert model.group_at(temp) == group


def test_ready_cycles_known_parameters():
    assert model.ready_cycles(HEADER.format(hold=20, settle=12)) == 36.5
    assert model.ready_cycles(HEADER.format(hold=3, settle=30)) == 37.5
    assert model.ready_cycles(HEADER.format(hold=1, settle=7)) == 12.5


def test_ready_cycles_default_reads_the_controller():
    text = (ROOT / "rtl" / "kapseg_ctrl.sv").read_text()
    assert model.ready_cycles() == model.ready_cycles(text)


@pytest.mark.parametrize("text", [
    "module kapseg_ctrl #(\n    parameter int N_HOLD = 20\n) (\n",
    "module kapseg_ctrl #(\n    parameter int N_SETTLE = 12\n) (\n",
    HEADER.format(hold="x", settle=12),
    ""])
def test_ready_cycles_without_a_parameter_fails(text):
    with pytest.raises(RunError):
        model.ready_cycles(text)


def test_model_line():
    params = {"vbe0": 0.64, "tdown1": -29.5, "gp1": 1.2345678901234e-9, "code_fit": 8}
    assert model.model_line(params) == "vbe0=0.64 tdown1=-29.5 gp1=1.23456789e-09 code_fit=8"


def test_model_line_keeps_ten_digits():
    line = model.model_line({"rc0": 40123.456789, "trim_step": 0.0131234567891})
    values = dict(item.split("=") for item in line.split())
    assert float(values["rc0"]) == pytest.approx(40123.456789, rel=1e-10)
    assert float(values["trim_step"]) == pytest.approx(0.0131234567891, rel=1e-9)
