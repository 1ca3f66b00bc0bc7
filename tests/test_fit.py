import numpy as np
import pytest

from kapseg import fit

NPN = {"vg0": 1.17, "vbe0": 0.64, "xti": 3.5}
TEMPS = np.array([-40, -32, -24, -10, 10, 27, 45, 80, 98, 112, 118, 125], dtype=float)


def test_vbe_fit_recovers_its_parameters():
    values = fit.vbe(TEMPS, **NPN)
    params, residual = fit.fit_vbe(TEMPS, values)
    for key, value in NPN.items():
        assert params[key] == pytest.approx(value, rel=1e-6)
    assert residual < 1e-9


def test_vbe_falls_about_2_mv_per_kelvin():
    values = fit.vbe([26, 28], **NPN)
    assert -2.5e-3 < (values[1] - values[0]) / 2 < -1.2e-3


def test_dvbe_is_ptat_with_ln8():
    assert fit.dvbe([27])[0] == pytest.approx(0.025865 * np.log(8), rel=1e-3)
    assert fit.dvbe([126.85])[0] / fit.dvbe([-73.15])[0] == pytest.approx(2.0, rel=1e-9)


def test_core_fit_recovers_gains_and_offset():
    ctat = fit.vbe(TEMPS, **NPN)
    ptat = fit.dvbe(TEMPS) * 1.01 + 2e-4
    vref = 0.91 * ctat + 6.3 * ptat + 0.012
    params, residual = fit.fit_core(ctat, ptat, vref)
    assert params["gain_vbe"] == pytest.approx(0.91, rel=1e-6)
    assert params["gain_ptat"] == pytest.approx(6.3, rel=1e-6)
    assert params["offset"] == pytest.approx(0.012, abs=1e-8)
    assert residual < 1e-9


def test_core_fit_reports_its_residual():
    ctat = fit.vbe(TEMPS, **NPN)
    ptat = fit.dvbe(TEMPS)
    vref = 0.91 * ctat + 6.3 * ptat
    vref[3] += 1e-3
    _, residual = fit.fit_core(ctat, ptat, vref)
    assert 0.5e-3 < residual < 1e-3


@pytest.mark.parametrize("bad", [[1.0] * 11 + [np.nan], [1.0] * 11])
def test_core_fit_refuses_garbled_columns(bad):
    with pytest.raises(fit.FitError):
        fit.fit_core(fit.vbe(TEMPS, **NPN), fit.dvbe(TEMPS), bad)


def test_offset_and_ptat_fits():
    offset = fit.ota_offset(TEMPS, 3e-4, -2e-8)
    params, residual = fit.fit_ota_offset(TEMPS, offset)
    assert params["os0"] == pytest.approx(3e-4, rel=1e-6)
    assert params["os2"] == pytest.approx(-2e-8, rel=1e-6)
    ptat = fit.ptat(TEMPS, 1.02, 1e-4, 3e-9)
    params, residual = fit.fit_ptat(TEMPS, ptat)
    assert params["ptat_n"] == pytest.approx(1.02, rel=1e-6)
    assert params["ptat_offset"] == pytest.approx(1e-4, rel=1e-4)
    assert residual < 1e-9


def test_resistor_fit():
    values = fit.resistor(TEMPS, 40e3, -1.2e-4, 3e-7)
    params = fit.fit_resistor(TEMPS, values)
    assert params["r0"] == pytest.approx(40e3, rel=1e-9)
    assert params["tc1"] == pytest.approx(-1.2e-4, rel=1e-6)
    assert params["tc2"] == pytest.approx(3e-7, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_resistor(TEMPS, -values)


CTAT = fit.vbe(TEMPS, **NPN)
PTAT = fit.dvbe(TEMPS)


def anchored(gp, zero_c):
    """A unit whose current is zero at ZERO_C."""
    return {"gp": gp, "gc": gp * fit.dvbe([zero_c])[0] / fit.vbe([zero_c], **NPN)[0]}


def test_hot_unit_fit_recovers_slope_and_zero():
    unit = anchored(2.0e-6, 100)
    currents = fit.unit_current(CTAT, PTAT, unit, hot=True)
    assert np.all(currents[TEMPS < 100] == 0) and np.all(currents[TEMPS > 100] > 0)
    params = fit.fit_unit(currents, CTAT, PTAT, hot=True)
    assert params["gp"] == pytest.approx(unit["gp"], rel=1e-6)
    assert params["gc"] == pytest.approx(unit["gc"], rel=1e-6)


def test_cold_unit_sign():
    unit = anchored(1.0e-6, -20)
    currents = fit.unit_current(CTAT, PTAT, unit, hot=False)
    assert np.all(currents[TEMPS > -20] == 0) and np.all(currents[TEMPS < -20] > 0)
    params = fit.fit_unit(currents, CTAT, PTAT, hot=False)
    assert params["gp"] == pytest.approx(unit["gp"], rel=1e-6)


def test_unit_with_one_point_is_anchored_at_its_zero():
    unit = anchored(3.0e-6, 121)
    currents = fit.unit_current(CTAT, PTAT, unit, hot=True)
    assert np.count_nonzero(currents > fit.UNIT_FLOOR) == 1
    zero = (fit.vbe([121], **NPN)[0], fit.dvbe([121])[0])
    params = fit.fit_unit(currents, CTAT, PTAT, hot=True, zero=zero)
    assert params["gp"] == pytest.approx(unit["gp"], rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_unit(currents, CTAT, PTAT, hot=True)


def test_unit_never_on_gives_zero():
    assert fit.fit_unit(np.zeros_like(TEMPS), CTAT, PTAT, hot=True) == {"gp": 0.0, "gc": 0.0}


def hysteretic(ramp, rise, fall, vdd=3.3):
    state, out = False, []
    for x in ramp:
        if not state and x > rise:
            state = True
        elif state and x < fall:
            state = False
        out.append(vdd if state else 0.0)
    return np.array(out)


def test_trip_points_known_answer():
    ramp = np.concatenate([np.linspace(-6e-3, 6e-3, 2401), np.linspace(6e-3, -6e-3, 2401)[1:]])
    rise, fall = fit.trip_points(ramp, hysteretic(ramp, 1.5e-3, -0.5e-3), 3.3)
    assert rise == pytest.approx(1.5e-3, abs=1e-5)
    assert fall == pytest.approx(-0.5e-3, abs=1e-5)


def test_trip_points_refuse_a_fall_first_or_a_third_crossing():
    ramp = np.concatenate([np.linspace(6e-3, -6e-3, 1201), np.linspace(-6e-3, 6e-3, 1201)[1:]])
    out = 3.3 - hysteretic(-ramp, 1e-3, -1e-3)
    with pytest.raises(fit.FitError):
        fit.trip_points(ramp, out, 3.3)
    with pytest.raises(fit.FitError):
        fit.trip_points(np.linspace(0, 1, 5), np.array([0, 3.3, 0, 3.3, 3.3]), 3.3)
    with pytest.raises(fit.FitError):
        fit.trip_points(np.linspace(0, 1, 5), np.zeros(5), 3.3)


def test_crossing_temperature():
    values = 0.02 - 1e-3 * (TEMPS - 4)
    assert fit.crossing_temperature(TEMPS, values, 0.02) == pytest.approx(4.0, abs=1e-6)
    assert fit.crossing_temperature(TEMPS, values, 0.021) == pytest.approx(3.0, abs=1e-6)
    # a threshold moved beyond the range: 10 K above its hot end, or 20 K below its cold end
    assert fit.crossing_temperature(TEMPS, values, 0.02 - 1e-3 * 131) == pytest.approx(135.0, abs=1e-6)
    assert fit.crossing_temperature(TEMPS, values, 0.02 + 1e-3 * 64) == pytest.approx(-60.0, abs=1e-6)
    with pytest.raises(fit.FitError):
        fit.crossing_temperature(TEMPS, values, 1.0)
    with pytest.raises(fit.FitError):
        fit.crossing_temperature(TEMPS, (TEMPS - 40) ** 2 * 1e-6, 1e-3)


def test_trim_step_recovered():
    codes = np.array([0, 8, 15])
    ptat = 0.38
    values = 0.99 + ptat * (1 / (1 - 0.013 * (codes - 9)) - 1)
    step, residual = fit.fit_trim(codes, values, 9, ptat)
    assert step == pytest.approx(0.013, abs=2e-6)
    assert residual < 2e-6
    with pytest.raises(fit.FitError):
        fit.fit_trim(codes[:2], values[:2], 9, ptat)


def test_two_lag_tau_from_a_simulated_response():
    tau = 1.7e-6
    time = np.linspace(0, 40e-6, 400001)
    response = 1 - (1 + time / tau) * np.exp(-time / tau)
    settle = fit.settling_time(time, response, 1.0, 0.002, 0.0)
    assert fit.two_lag_tau(settle, 0.002) == pytest.approx(tau, rel=1e-3)
    # the same part read at a tenth of the fraction settles later
    assert fit.settling_time(time, response, 1.0, 0.0002, 0.0) > 1.2 * settle
    with pytest.raises(fit.FitError):
        fit.two_lag_tau(-1e-6, 0.002)


def test_settling_time_after_an_overshoot():
    time = np.linspace(0, 60e-6, 6001)
    signal = 1.0 + 0.2 * np.exp(-(time - 10e-6) / 4e-6) * (time > 10e-6)
    settle = fit.settling_time(time, signal, 1.0, 0.002, 2e-6)
    # 0.2 exp(-t/4us) = 0.002 at t = 4 us ln(100) after 10 us, 2 us after the start
    assert settle == pytest.approx(10e-6 + 4e-6 * np.log(100) - 2e-6, abs=0.02e-6)
    with pytest.raises(fit.FitError):
        fit.settling_time(time, signal, 1.0, 0.002, 59.999e-6)
    with pytest.raises(fit.FitError):
        fit.settling_time(time, 1.1 * np.ones_like(time), 1.0, 0.002, 0.0)
