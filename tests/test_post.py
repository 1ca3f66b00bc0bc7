import numpy as np
import pytest

from kapseg import measure, post


def write_wrdata(path, scale, *columns):
    rows = np.column_stack([c for column in columns for c in (scale, column)])
    np.savetxt(path, rows)


def test_wake_figures_from_files(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 200e-6, 40001)
    vref = 1.0 - 0.01 * np.exp(-time / 5e-6)
    ready = np.where(time > 41e-6, 1.2, 0.0)
    write_wrdata(tmp_path / "wake_run.txt", time, vref, ready)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.wake(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["ready_us"]) == pytest.approx(40.0, abs=0.01)
    assert float(out["error_at_ready_pct"]) == pytest.approx(100 * 0.01 * np.exp(-41 / 5) / 1.0, rel=1e-2)


def test_tc_and_line_files(tmp_path, capsys):
    temps = np.array([-40.0, 27.0, 125.0])
    write_wrdata(tmp_path / "tc_sweep.txt", temps, np.array([0.9990, 1.0000, 0.9985]))
    post.tc(tmp_path)
    supplies = np.array([1.8, 2.4, 3.0, 3.6])
    write_wrdata(tmp_path / "line_sweep.txt", supplies, np.array([0.999, 1.0, 1.0, 1.001]))
    post.line(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["tc_ppm"]) == pytest.approx(1.5e-3 / np.mean([0.999, 1.0, 0.9985]) / 165 * 1e6, rel=1e-3)
    assert float(out["reg_pct_per_v"]) == pytest.approx(2e-3 / 1.0 / 1.8 * 100, rel=1e-3)


def test_current_sign_and_scale(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 1001)
    write_wrdata(tmp_path / "iq_run.txt", time, np.full_like(time, -4.5e-6))
    (tmp_path / "iq_window.txt").write_text("50e-6 100e-6\n")
    post.current(tmp_path, "iq", 1e6, "ua")
    assert capsys.readouterr().out.strip() == "avdd_ua = 4.5000"


def test_trim_check_agrees_and_catches_a_wrong_choice(tmp_path):
    values = 0.973 + 0.004 * np.arange(16)
    lines = ["Index   time   vcode"] + [f"{k}\t{k * 1e-9:.3e}\t{v:.9e}" for k, v in enumerate(values)]
    (tmp_path / "trim_search.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("trim_code = 7\n")
    assert post.check_trim(tmp_path) == 7
    (tmp_path / "run.log").write_text("trim_code = 8\n")
    with pytest.raises(measure.MeasureError):
        post.check_trim(tmp_path)


@pytest.mark.parametrize("content", ["", "garbage\n", "0 1 2 3\n"])
def test_missing_or_garbled_files_fail(tmp_path, content):
    if content:
        (tmp_path / "tc_sweep.txt").write_text(content)
    with pytest.raises((measure.MeasureError, ValueError)):
        post.tc(tmp_path)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tc"]) == 1
    assert post.main(["post", "nosuchbench"]) == 1
