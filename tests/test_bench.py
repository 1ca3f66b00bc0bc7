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
