import importlib.util
import pathlib

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"


def load(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


results_table = load("results_table")
blockrun = load("blockrun")


def test_figures_keep_every_value_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: trim search 0.95 V at 0\ntrim_code = 8\nready_us = 36.510\nready_us = 44.510\n"
                   "error_at_ready_pct = 0.02\nerror_at_ready_pct = 17.2\ncpu_s = 408.2\n")
    found = results_table.figures(log)
    assert list(found) == ["trim_code", "ready_us", "error_at_ready_pct", "cpu_s"]
    assert found["ready_us"] == ["36.510", "44.510"]
    assert found["cpu_s"] == ["408.2"]


def test_figures_show_a_failed_run(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_code = 8\nerror: loop: the sweep from 2.343 V stopped at 3.073 V | at tt\n")
    found = results_table.figures(log)
    assert found["trim_code"] == ["8"]
    assert found["error"] == ["loop: the sweep from 2.343 V stopped at 3.073 V / at tt"]


def test_header_with_given_cells_and_mismatch():
    text = blockrun.header("ss", 1.8, 125, 1.08, seed=3, mismatch=True, cells=[])
    assert [line for line in text.splitlines() if line.startswith(".include")] == [
        line for line in text.splitlines() if line.endswith("sg13g2_stdcell.spice")]
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "hbt_wcs_mismatch" in text
    assert ".option seed=3" in text and ".temp 125" in text and ".param vdd=1.8" in text
    every = blockrun.header("tt", 3.3, 27, 1.2)
    assert "ip/bgr_core.spice" in every and "ip/kapseg.spice" not in every
    assert "mos_tt_mismatch" not in every


def test_cpu_table_sums_each_corner_and_bench():
    seconds = {("tc", "tt"): 100.0, ("tc", "tt_vdd_1.8"): 50.0, ("tc", "slow_cold_vdd_1.8"): 300.0,
               ("spread", "tt_sample_1"): 10.0, ("spread", "tt_sample_2"): 12.0, ("logic", "none"): 5.0}
    lines = results_table.cpu_table(seconds)
    assert lines[0] == "| bench | tt | slow_cold | none | total |"
    assert "| tc | 150 | 300 |  | 450 |" in lines
    assert "| spread | 22 |  |  | 22 |" in lines
    assert lines[-1].endswith("| 477 |")


def test_cpu_table_marks_a_missing_figure():
    lines = results_table.cpu_table({("wake", "tt"): 10.0, ("wake", "fast_hot"): None})
    assert "| wake | 10 | missing | 10 |" in lines
    assert results_table.corner_of("slow_cold_temp_125_vdd_3.6") == "slow_cold"
    assert results_table.corner_of("tt_sample_12") == "tt" and results_table.corner_of("run") == "none"
