import pathlib
import re
import sys

import numpy as np
import pytest

from kapseg import fit, model

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model_sweeps  # noqa: E402

GAINS = (0.9, 6.0, 0.01)


def model_parameters():
    """Every parameter of the Verilog-A model at its default."""
    text = (model_sweeps.ROOT / "model" / "kapseg.va").read_text()
    params = {}
    for line in text.splitlines():
        if line.strip().startswith("parameter real"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", line):
                params[name] = float(value)
    return params


def tap_slope(k):
    """Temperature slope of ladder tap K, in V/K; the input VBT - T_k falls 1.8 mV/K plus this."""
    return 0.1e-3 * k


def part(va=0.0, vb=0.0, ve2=0.0, vbt=0.0, taps=None, gains=GAINS):
    """Core voltages at SEED_TEMPS, each shift one number or one per temperature."""
    temps = np.array(model_sweeps.SEED_TEMPS, dtype=float)
    shift = {name: np.broadcast_to(np.asarray(value, dtype=float), temps.shape)
             for name, value in (("va", va), ("vb", vb), ("ve2", ve2), ("vbt", vbt))}
    taps = taps or {}
    result = {}
    for j, t in enumerate(model_sweeps.SEED_TEMPS):
        a = fit.vbe([t], 1.17, 0.64, 3.5)[0] + shift["va"][j]
        b = a + 0.2e-3 + shift["vb"][j] - shift["va"][j]
        e2 = fit.ptat([t], 1.0, 0.002, 0.0)[0] + shift["ve2"][j]
        values = {"va": a, "vb": b, "ve2": e2, "vref": gains[0] * b + gains[1] * e2 + gains[2],
                  "vbt": 0.55 - 1.8e-3 * (t - 27) + shift["vbt"][j]}
        for k in range(1, 7):
            tap_shift = np.broadcast_to(np.asarray(taps.get(k, 0.0), dtype=float), temps.shape)[j]
            values[f"t{k}"] = 0.1 + 0.05 * k + tap_slope(k) * (t - 27) + tap_shift
        result[t] = values
    return result


BASE = dict(model_parameters(), tup2=77.0, tdown2=75.0)


def test_model_parameters_were_read():
    assert {"vbe0", "os0", "ptat_offset", "gain_vbe", "tup6", "tdown1"} <= set(BASE)


def test_vbe_shift_gives_vbe0():
    # B follows A, so the OTA's offset is unchanged
    delta = model_sweeps.seed_deltas(part(), part(va=2e-3, vb=2e-3), BASE)
    assert delta["vbe0"] == pytest.approx(2e-3, abs=1e-9)
    assert delta["os0"] == pytest.approx(0.0, abs=1e-9)
    assert delta["ptat_offset"] == pytest.approx(0.0, abs=1e-9)
    for key in ("gain_vbe", "gain_ptat"):
        assert delta[key] == pytest.approx(0.0, abs=1e-7)
    assert "offset" not in delta


def test_each_core_voltage_to_its_own_parameter():
    delta = model_sweeps.seed_deltas(part(), part(va=[1e-3, 1.5e-3, 3.5e-3], vb=2.5e-3, ve2=-1e-3), BASE)
    assert delta["vbe0"] == pytest.approx(2e-3, abs=1e-9)
    assert delta["os0"] == pytest.approx(0.5e-3, abs=1e-9)
    assert delta["ptat_offset"] == pytest.approx(-1e-3, abs=1e-9)


def test_core_weights():
    # the mirror or a resistor 1 % off on each weight, the core's voltages unchanged
    seeded = part(gains=(GAINS[0] * 1.01, GAINS[1] * 0.99, GAINS[2]))
    delta = model_sweeps.seed_deltas(part(), seeded, BASE)
    assert delta["gain_vbe"] == pytest.approx(0.01 * GAINS[0], rel=1e-4)
    assert delta["gain_ptat"] == pytest.approx(-0.01 * GAINS[1], rel=1e-4)


def test_core_voltages_explain_their_own_share():
    # V(R1) 1 mV higher moves VREF by gain_ptat mV and no weight
    seeded = part(ve2=1e-3)
    delta = model_sweeps.seed_deltas(part(), seeded, BASE)
    assert delta["gain_ptat"] == pytest.approx(0.0, abs=1e-9)
    assert delta["ptat_offset"] == pytest.approx(1e-3, abs=1e-9)


def test_threshold_moves_against_the_input_slope():
    # VBT up 1 mV raises every input; T6 up 3 mV lowers C6's by 2 mV
    delta = model_sweeps.seed_deltas(part(), part(vbt=1e-3, taps={6: 3e-3}), BASE)
    for k in range(1, 6):
        assert delta[f"threshold{k}"] == pytest.approx(1e-3 / (1.8e-3 + tap_slope(k)), abs=1e-6)
        assert delta[f"threshold{k}"] > 0
    assert delta["threshold6"] == pytest.approx(-2e-3 / (1.8e-3 + tap_slope(6)), abs=1e-6)


def test_threshold_shift_taken_at_the_threshold():
    # C2's input up 1, 1 and 3 mV: 2 mV at 76 C, midway between tdown2 and tup2, on 2 mV/K
    delta = model_sweeps.seed_deltas(part(), part(taps={2: [-1e-3, -1e-3, -3e-3]}), BASE)
    assert delta["threshold2"] == pytest.approx(1.0, abs=1e-6)
    assert delta["threshold1"] == pytest.approx(0.0, abs=1e-9)


def test_apply():
    base = dict(BASE)
    delta = {"vbe0": 2e-3, "os0": -0.5e-3, "gain_ptat": -0.05, "threshold3": 0.5, "threshold6": -1.25}
    params = model_sweeps.apply(base, delta)
    assert base == BASE
    assert params["vbe0"] == pytest.approx(BASE["vbe0"] + 2e-3, abs=1e-12)
    assert params["os0"] == pytest.approx(BASE["os0"] - 0.5e-3, abs=1e-12)
    assert params["gain_ptat"] == pytest.approx(BASE["gain_ptat"] - 0.05, abs=1e-12)
    assert params["tup3"] == BASE["tup3"] + 0.5 and params["tdown3"] == BASE["tdown3"] + 0.5
    assert params["tup6"] == BASE["tup6"] - 1.25 and params["tdown6"] == BASE["tdown6"] - 1.25
    for k in (1, 2, 4, 5):
        assert params[f"tup{k}"] == BASE[f"tup{k}"] and params[f"tdown{k}"] == BASE[f"tdown{k}"]
    assert params["vg0"] == BASE["vg0"]


def test_every_shift_is_a_model_parameter():
    delta = model_sweeps.seed_deltas(part(), part(va=1e-3, vbt=1e-3), BASE)
    params = model_sweeps.apply(BASE, delta)
    assert set(params) == set(BASE)


def test_apply_to_an_unknown_parameter_fails():
    with pytest.raises(KeyError):
        model_sweeps.apply(BASE, {"vbe_zero": 1e-3})


def write_params(path, params):
    # as the model bench writes them
    path.write_text(model.model_line(params).replace(" ", "\n") + "\n")
    return path


def test_params_read_back(tmp_path):
    params = dict(BASE, gp4=1.2345678901e-7, tdown1=-29.25, code_fit=9)
    found = model_sweeps.read_params(write_params(tmp_path / "kapseg_model.params", params))
    assert list(found) == list(params)
    for key, value in params.items():
        assert found[key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("line", ["vbe0 = 0.64", "vbe0=0.6.4", "vbe0=nan", "vbe0=inf", "vbe0=", "=0.64",
                                  "vbe0=0.64 mV", "", "vbe0:0.64"])
def test_garbled_params_line_fails(tmp_path, line):
    path = write_params(tmp_path / "kapseg_model.params", BASE)
    lines = path.read_text().splitlines()
    lines.insert(3, line)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_sweeps.SweepError, match=":4:"):
        model_sweeps.read_params(path)


@pytest.mark.parametrize("missing", ["gain_vbe", "tup6"])
def test_params_without_a_fitted_model_fail(tmp_path, missing):
    params = {key: value for key, value in BASE.items() if key != missing}
    with pytest.raises(model_sweeps.SweepError, match="no fitted model"):
        model_sweeps.read_params(write_params(tmp_path / "kapseg_model.params", params))


def test_empty_params_fail(tmp_path):
    path = tmp_path / "kapseg_model.params"
    path.write_text("")
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.read_params(path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_sweeps.read_params(tmp_path / "kapseg_model.params")


def test_main_wants_tt_first(tmp_path, monkeypatch):
    (tmp_path / "slow_cold").mkdir()
    path = write_params(tmp_path / "slow_cold" / "kapseg_model.params", BASE)
    monkeypatch.setattr(sys, "argv", ["model_sweeps.py", str(path)])
    assert model_sweeps.main() == 1


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model_sweeps.py", str(tmp_path / "tt" / "kapseg_model.params")])
    assert model_sweeps.main() == 1
