import concurrent.futures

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


HEADER = """* tt vdd=1.8
.lib /kit/cornerMOShv.lib mos_tt
.option seed=1
.temp {temp}
.param vdd={vdd}
.param dvdd=1.2
"""


@pytest.fixture
def search_env(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "TRIM_CACHE", tmp_path / "trim")

    def header(text):
        path = tmp_path / "header.spice"
        path.write_text(text)
        monkeypatch.setenv("SIGNOFF_HEADER", str(path))
        return bench.search_key()
    return header


def test_search_key_ignores_supply_and_temperature(search_env):
    assert search_env(HEADER.format(temp=27, vdd=1.8)) == search_env(HEADER.format(temp=125, vdd=3.6))


def test_search_key_ignores_the_bench_named_in_the_cells(search_env, tmp_path):
    header = HEADER.format(temp=27, vdd=3.3)
    (tmp_path / "cells.spice").write_text("* The cells of bench func\n.subckt cell a b\n.ends\n")
    func = search_env(header)
    (tmp_path / "cells.spice").write_text("* The cells of bench tc\n.subckt cell a b\n.ends\n")
    assert search_env(header) == func
    (tmp_path / "cells.spice").write_text("* The cells of bench tc\n.subckt cell a c\n.ends\n")
    assert search_env(header) != func


def test_search_key_follows_the_process_corner(search_env):
    typical = search_env(HEADER.format(temp=27, vdd=3.3))
    assert search_env(HEADER.format(temp=27, vdd=3.3).replace("mos_tt", "mos_ss")) != typical
    assert search_env(HEADER.format(temp=27, vdd=3.3).replace("dvdd=1.2", "dvdd=1.08")) != typical


def test_stored_search_is_reused_and_picks_nearest(search_env, monkeypatch, capsys):
    key = search_env(HEADER.format(temp=27, vdd=3.3))
    values = [0.956 + 0.006 * k for k in range(16)]      # code 7 gives 0.998 V, code 8 1.004 V
    (bench.TRIM_CACHE).mkdir()
    (bench.TRIM_CACHE / f"{key}.txt").write_text(
        "".join(f"{k} {v:.6f}\n" for k, v in enumerate(values)) + "# elsewhere\n")
    monkeypatch.setattr(bench, "run", lambda *a, **k: pytest.fail("searched again"))
    assert bench.trim_search() == 7
    assert "search of elsewhere" in capsys.readouterr().out


def test_garbled_stored_search_fails(search_env, monkeypatch):
    key = search_env(HEADER.format(temp=27, vdd=3.3))
    (bench.TRIM_CACHE).mkdir()
    (bench.TRIM_CACHE / f"{key}.txt").write_text("0 0.95\n1 0.96\n# short\n")
    monkeypatch.setattr(bench, "run", lambda *a, **k: pytest.fail("searched again"))
    with pytest.raises(bench.RunError):
        bench.trim_search()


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
