import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model_sweeps  # noqa: E402
import plot_datasheet  # noqa: E402

TC_TEMPS = (125, -40, 27, -21, 108)


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def tc_log(offset):
    """A tc bench's log whose VREF at T is 1 V + OFFSET + T uV, out of temperature order."""
    lines = ["note: trim search 0.948903 V at 0", "trim_code = 8"]
    lines += [f"vref_at_{'m' if t < 0 else ''}{abs(t)}c_v = {1.0 + offset + t * 1e-6:.6f}" for t in TC_TEMPS]
    return "\n".join(lines + ["tc_ppm = 4.1", ""])


def test_figures_known_log(tmp_path):
    write_log(tmp_path, "note: x = 3\ntrim_code = 8\nvref_v = 1.000123\nvref_v = -2.5e-3\nerror: none = 1\n")
    found = plot_datasheet.figures(tmp_path / "command.log")
    assert found == {"trim_code": [8.0], "vref_v": [1.000123, -2.5e-3]}


@pytest.mark.parametrize("value", ["1.0.0", "abc", "nan", "inf", "1,000"])
def test_figures_garbled_value_fails(tmp_path, value):
    write_log(tmp_path, f"trim_code = 8\nvref_v = {value}\n")
    with pytest.raises(plot_datasheet.PlotError, match="unread value"):
        plot_datasheet.figures(tmp_path / "command.log")


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.figures(tmp_path / "command.log")


@pytest.fixture
def spec(tmp_path):
    spec = tmp_path / "spec"
    for j, corner in enumerate(plot_datasheet.CORNERS):
        for k, vdd in enumerate((1.8, 3.3, 3.6)):
            name = corner if corner == "tt" and vdd == 3.3 else f"{corner}_vdd_{vdd:g}"
            write_log(spec / "tc" / name, tc_log(0.1 * j + 0.01 * k))
    # names a wrong folder rule would read
    write_log(spec / "tc" / "tt_vdd_3.3", tc_log(0.5))
    write_log(spec / "tc" / "slow_cold", tc_log(0.5))
    return spec


def test_tc_points_sorted_by_temperature(spec):
    temps, vref = plot_datasheet.tc_points(spec, "tt", 3.3)
    assert list(temps) == [-40, -21, 27, 108, 125]
    assert vref == pytest.approx([1.0 + 0.01 + t * 1e-6 for t in temps], abs=1e-9)


@pytest.mark.parametrize("corner, vdd, offset", [
    ("tt", 1.8, 0.0), ("tt", 3.6, 0.02), ("slow_cold", 3.3, 0.11), ("fast_hot", 1.8, 0.2)])
def test_tc_points_folder_of_each_run(spec, corner, vdd, offset):
    temps, vref = plot_datasheet.tc_points(spec, corner, vdd)
    assert vref[0] == pytest.approx(1.0 + offset - 40e-6, abs=1e-9)


def test_tc_points_cold_end_is_minus_40(tmp_path):
    write_log(tmp_path / "tc" / "tt", "vref_at_40c_v = 1.002\nvref_at_m40c_v = 0.998\n")
    temps, vref = plot_datasheet.tc_points(tmp_path, "tt", 3.3)
    assert list(temps) == [-40, 40]
    assert list(vref) == [0.998, 1.002]


def test_tc_points_last_value_of_a_name(tmp_path):
    write_log(tmp_path / "tc" / "tt", "vref_at_27c_v = 0.9\nvref_at_125c_v = 1.0\nvref_at_27c_v = 1.1\n")
    temps, vref = plot_datasheet.tc_points(tmp_path, "tt", 3.3)
    assert list(vref) == [1.1, 1.0]


def test_tc_points_missing_run_fails(spec):
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.tc_points(spec, "tt", 2.4)


def test_tc_points_without_points_fail(tmp_path):
    write_log(tmp_path / "tc" / "tt", "trim_code = 8\nvref_at_27c_v = 1.0\n")
    with pytest.raises(plot_datasheet.PlotError, match="no VREF points"):
        plot_datasheet.tc_points(tmp_path, "tt", 3.3)


def test_supply_columns_match_the_sweeps():
    assert plot_datasheet.SUPPLY_COLUMNS == {vdd: j + 1 for j, vdd in enumerate(model_sweeps.SUPPLIES)}


def write_sweeps(folder):
    folder.mkdir(parents=True, exist_ok=True)
    temps = np.arange(-40, 126, 1.0)
    for corner in plot_datasheet.CORNERS:
        table = np.column_stack([temps] + [1.0 + vdd * 1e-3 + 1e-6 * temps for vdd in model_sweeps.SUPPLIES])
        np.savetxt(folder / f"sweep_{corner}.csv", table, delimiter=",", fmt="%.7g",
                   header="temp_c," + ",".join(f"vref_{vdd:g}v" for vdd in model_sweeps.SUPPLIES))


def test_model_sweep_column(tmp_path):
    write_sweeps(tmp_path)
    temps, vref = plot_datasheet.model_sweep(tmp_path, "tt", 3.6)
    assert temps.size == 166
    assert vref[temps == 27][0] == pytest.approx(1.0036 + 27e-6, abs=1e-7)


def write_line(spec, supplies=(1.8, 2.4, 3.0, 3.6)):
    for corner in plot_datasheet.CORNERS:
        write_log(spec / "line" / corner,
                  "".join(f"vref_at_{int(round(v * 10))}dv_v = {1.0 + v * 1e-3:.6f}\n" for v in supplies))


def write_spread(spec, count):
    for j in range(count):
        write_log(spec / "spread" / f"tt_sample_{j}", f"vref_v = {1.0 + 0.01 * (j - count / 2):.6f}\n")


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_from_small_inputs(spec, tmp_path):
    write_sweeps(tmp_path / "sweeps")
    write_line(spec)
    write_spread(spec, 10)
    plot_datasheet.plot_tc(spec, tmp_path / "sweeps", tmp_path / "tc.png")
    plot_datasheet.plot_line(spec, tmp_path / "line.png")
    plot_datasheet.plot_spread(spec, tmp_path / "spread.png")
    for name in ("tc.png", "line.png", "spread.png"):
        assert is_png(tmp_path / name)


def test_plot_tc_without_sweeps_fails(spec, tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.plot_tc(spec, tmp_path / "sweeps", tmp_path / "tc.png")


def test_plot_line_with_a_supply_missing_fails(spec, tmp_path):
    write_line(spec, supplies=(1.8, 2.4, 3.6))
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.plot_line(spec, tmp_path / "line.png")


def test_plot_spread_with_few_samples_fails(spec, tmp_path):
    write_spread(spec, 9)
    with pytest.raises(plot_datasheet.PlotError, match="fewer than ten"):
        plot_datasheet.plot_spread(spec, tmp_path / "spread.png")


def test_main_fails_on_an_empty_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_datasheet.py", str(tmp_path / "spec"), str(tmp_path / "sweeps"),
                                      str(tmp_path)])
    assert plot_datasheet.main() == 1
