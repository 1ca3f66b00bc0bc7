import numpy as np
import pytest

from kapseg import measure


def test_box_tc_known_parabola():
    temps = np.linspace(-40, 125, 34)
    # 1.000 V with a 1.65 mV bow: (1.65e-3 / 1.0) / 165 K = 10 ppm/K
    vref = 1.0 - 1.65e-3 * ((temps - 42.5) / 82.5) ** 2
    assert measure.box_tc_ppm(temps, vref) == pytest.approx(10.0, rel=2e-3)


def test_box_tc_is_order_free_and_sign_free():
    temps = np.array([-40.0, 27.0, 125.0])
    rising = np.array([0.999, 1.000, 1.002])
    assert measure.box_tc_ppm(temps, rising) == pytest.approx(measure.box_tc_ppm(temps[::-1], rising[::-1]))
    assert measure.box_tc_ppm(temps, rising) == pytest.approx(measure.box_tc_ppm(temps, 2.001 - rising), rel=1e-3)
    # 3 mV over 165 K at about 1 V is about 18.2 ppm/K, not half or double
    assert measure.box_tc_ppm(temps, rising) == pytest.approx(3e-3 / 1.000333 / 165 * 1e6, rel=1e-6)


@pytest.mark.parametrize("temps, values", [
    ([27.0], [1.0]),
    ([27.0, 27.0], [1.0, 1.001]),
    ([-40.0, 125.0], [1.0, np.nan]),
    ([-40.0, 125.0], [1.0]),
    ([-40.0, 125.0], [-1.0, -1.0]),
])
def test_box_tc_rejects_bad_input(temps, values):
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm(temps, values)


def test_line_regulation_known_answer():
    supplies = [1.8, 2.4, 3.0, 3.6]
    values = [1.000, 1.001, 1.0015, 1.0018]
    mean = np.mean(values)
    assert measure.line_regulation_pct_per_v(supplies, values) == pytest.approx(1.8e-3 / mean / 1.8 * 100)
    # the worst excursion counts whichever supply holds it
    assert measure.line_regulation_pct_per_v(supplies[::-1], values) == pytest.approx(
        measure.line_regulation_pct_per_v(supplies, values))
    with pytest.raises(measure.MeasureError):
        measure.line_regulation_pct_per_v([3.3, 3.3], [1.0, 1.0])


def test_crossing_time_edges():
    time = np.linspace(0, 10e-6, 1001)
    ready = np.where((time > 4e-6) & (time < 7e-6), 1.2, 0.0)
    rise = measure.crossing_time(time, ready, 0.6, rising=True)
    fall = measure.crossing_time(time, ready, 0.6, rising=False)
    assert rise == pytest.approx(4e-6, abs=11e-9)
    assert fall == pytest.approx(7e-6, abs=11e-9)
    assert fall > rise
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, ready, 0.6, rising=True, after=8e-6)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time[::-1], ready, 0.6)


def test_settle_error_of_a_known_exponential():
    time = np.linspace(0, 200e-6, 20001)
    tau = 2e-6
    vref = 1.0 * (1 - np.exp(-time / tau))
    # at 5 tau the error is exp(-5) = 0.674 %
    error = measure.settle_error_pct(time, vref, 10e-6, 150e-6, 160e-6)
    assert error == pytest.approx(100 * np.exp(-5), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_error_pct(time, vref, 250e-6, 150e-6, 160e-6)


def test_average_of_a_square_wave():
    time = np.linspace(0, 4e-6, 4001)
    current = np.where((time // 1e-6) % 2 == 0, -4e-6, -2e-6)
    assert measure.average(time, current, 0, 4e-6) == pytest.approx(-3e-6, rel=1e-3)
    assert measure.average(time, current, 0.1e-6, 0.9e-6) == pytest.approx(-4e-6)
    assert measure.average(time, current, 1.1e-6, 1.9e-6) == pytest.approx(-2e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(time, current, 2e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(time, current, 0, 5e-6)


def test_choose_trim_closest_code():
    codes = np.arange(16)
    values = 0.973 + 0.004 * codes
    assert measure.choose_trim(codes, values) == 7
    # a falling trim characteristic picks the mirrored code
    assert measure.choose_trim(codes, values[::-1]) == 8
    # order of the rows does not matter
    assert measure.choose_trim(codes[::-1], values[::-1]) == 7
    assert measure.choose_trim([0, 1], [0.9995, 1.0005]) == 0


@pytest.mark.parametrize("codes, values", [([], []), ([0, 0], [1.0, 1.0]), ([0, 1], [1.0, np.inf]), ([0, 1], [1.0])])
def test_choose_trim_rejects_bad_input(codes, values):
    with pytest.raises(measure.MeasureError):
        measure.choose_trim(codes, values)


def _binary_trim(code, a=0.69, b=24.0, pole=84.0):
    return a + b / (pole - np.asarray(code, dtype=float))


def test_nearest_trim_code_known_curve():
    # 0.97571 V at 0 to 1.03783 V at 15; 0.99769 V at 6 and 1.00169 V at 7, so 7 is nearest
    values = _binary_trim([0, 8, 15])
    code, predicted = measure.nearest_trim_code([0, 8, 15], values)
    assert code == 7
    assert predicted == pytest.approx(_binary_trim(np.arange(16)), abs=1e-12)
    # the rows in any order, and other codes than 0, 8 and 15
    assert measure.nearest_trim_code([15, 0, 8], values[[2, 0, 1]])[0] == 7
    assert measure.nearest_trim_code([2, 5, 11], _binary_trim([2, 5, 11]))[0] == 7
    # 4 mV lower moves the choice up by one code, not two
    assert measure.nearest_trim_code([0, 8, 15], values - 0.004)[0] == 8


def test_nearest_trim_code_at_both_ends():
    assert measure.nearest_trim_code([0, 8, 15], _binary_trim([0, 8, 15], a=0.75))[0] == 0
    assert measure.nearest_trim_code([0, 8, 15], _binary_trim([0, 8, 15], a=0.62))[0] == 15
    # a falling characteristic, the pole below code 0, exactly 1.000 V at code 10
    falling = 0.7 + 24 / (np.array([0, 8, 15]) + 70)
    assert measure.nearest_trim_code([0, 8, 15], falling)[0] == 10
    assert measure.nearest_trim_code([0, 8, 15], falling + 0.05)[0] == 15
    assert measure.nearest_trim_code([0, 8, 15], falling - 0.05)[0] == 0


def test_nearest_trim_code_straight_line():
    codes = np.array([0, 8, 15])
    assert measure.nearest_trim_code(codes, 0.956 + 0.006 * codes)[0] == 7
    assert measure.nearest_trim_code([0, 1, 2], [0.9995, 1.0005, 1.0015])[0] == 0


@pytest.mark.parametrize("codes, values", [
    ([0, 8, 15], [0.95, 1.05, 1.01]),
    ([0, 8, 15], [1.05, 0.95, 1.01]),
    ([0, 8, 15], [0.95, 0.95, 1.05]),
    ([0, 8, 15], [0.95, np.nan, 1.05]),
    ([0, 8, 8], [0.95, 1.0, 1.0]),
    ([0, 8], [0.95, 1.0]),
    ([0, 8, 15, 4], [0.95, 1.0, 1.05, 0.97]),
    ([0, 8, 15], [0.95, 1.0]),
    # monotonic, but the fit's pole is at code 12, inside the range
    ([0, 4, 8], [0.7 + 1 / 12, 0.7 + 1 / 8, 0.7 + 1 / 4]),
])
def test_nearest_trim_code_rejects_garbled_input(codes, values):
    with pytest.raises(measure.MeasureError):
        measure.nearest_trim_code(codes, values)


def test_monotonic():
    assert measure.is_monotonic([1, 2, 3])
    assert measure.is_monotonic([3, 2, 1])
    assert not measure.is_monotonic([1, 3, 2])


def _loop(freq, a0, poles):
    s = 1j * freq
    t = a0 * np.ones_like(s)
    for p in poles:
        t = t / (1 + s / p)
    return 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))


def test_loop_margins_two_poles():
    freq = np.logspace(1, 8, 1401)
    mag, phase = _loop(freq, 1000.0, [100.0, 1e6])
    fig = measure.loop_margins(freq, mag, phase)
    # unity gain near 100 kHz; phase margin 90 - atan(ugf / 1 MHz), about 84 degrees
    assert fig["ugf_hz"] == pytest.approx(99.5e3, rel=0.01)
    assert fig["pm_deg"] == pytest.approx(90 - np.degrees(np.arctan(fig["ugf_hz"] / 1e6)), abs=0.2)
    # no -180 deg crossing: the bound is the highest gain after the unity crossing, the sweep's last point
    assert fig["f180_hz"] == np.inf
    assert fig["gm_db"] == pytest.approx(-mag[-1], abs=0.01)
    assert fig["dc_gain_db"] == pytest.approx(60.0, abs=0.1)
    assert fig["p1_hz"] == pytest.approx(100.0, rel=0.02)


def test_loop_margins_three_poles_gain_margin():
    freq = np.logspace(1, 8, 2801)
    mag, phase = _loop(freq, 1000.0, [100.0, 300e3, 1e6])
    fig = measure.loop_margins(freq, mag, phase)
    # the phase reaches -180 where atan(f/300k) + atan(f/1M) = 90 deg, at sqrt(3e5 * 1e6)
    f180 = np.sqrt(3e5 * 1e6)
    assert fig["f180_hz"] == pytest.approx(f180, rel=0.01)
    expected = -float(_loop(np.array([f180]), 1000.0, [100.0, 300e3, 1e6])[0][0])
    assert fig["gm_db"] == pytest.approx(expected, abs=0.1)
    assert 0 < fig["pm_deg"] < 90


def test_loop_margins_sign_of_phase_matters():
    freq = np.logspace(1, 8, 1401)
    mag, phase = _loop(freq, 1000.0, [100.0, 1e6])
    # a loop that starts at -180 (positive feedback at DC) has no margin: it must not read as 84 deg
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(freq, mag, phase - 180)
    # a whole turn of phase offset is the same loop
    assert measure.loop_margins(freq, mag, phase - 360)["pm_deg"] == pytest.approx(
        measure.loop_margins(freq, mag, phase)["pm_deg"])


@pytest.mark.parametrize("case", ["below_unity", "never_crosses", "nan", "unsorted"])
def test_loop_margins_rejects_bad_input(case):
    freq = np.logspace(1, 8, 101)
    mag, phase = _loop(freq, 1000.0, [100.0, 1e6])
    if case == "below_unity":
        mag = mag - 80
    elif case == "never_crosses":
        mag = mag + 200
    elif case == "nan":
        mag[50] = np.nan
    else:
        freq = freq[::-1]
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(freq, mag, phase)



def test_span_of_a_known_ring():
    time = np.linspace(0, 20e-6, 2001)
    vref = 1.0 + 3e-3 * np.exp(-time / 4e-6) * np.sin(2 * np.pi * time / 4e-6)
    # extremes where tan(wt) = w*tau = 2 pi: 2.366 mV at 0.900 us and -1.435 mV at 2.900 us
    phase = np.arctan(2 * np.pi)
    peak = 3e-3 * np.sin(phase) * (np.exp(-phase / (2 * np.pi)) + np.exp(-phase / (2 * np.pi) - 0.5))
    assert measure.span(time, vref, 0, 4e-6) == pytest.approx(peak, rel=1e-3)
    # up to 2 us the trough is the start, at 1.0 V
    assert measure.span(time, vref, 0, 2e-6) == pytest.approx(3e-3 * np.sin(phase) * np.exp(-phase / (2 * np.pi)),
                                                              rel=1e-3)
    assert measure.span(time, vref, 19e-6, 20e-6) < 0.1e-3
    ramp = 2.0 * time
    assert measure.span(time, ramp, 5.05e-6, 10.05e-6) == pytest.approx(10e-6, rel=1e-6)


@pytest.mark.parametrize("window", [(5e-6, 5e-6), (-1e-6, 5e-6), (5e-6, 21e-6)])
def test_span_rejects_bad_windows(window):
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(measure.MeasureError):
        measure.span(time, np.ones_like(time), *window)


def test_peak():
    time = np.linspace(0, 20e-6, 2001)
    vref = 1.0 + 3e-3 * np.exp(-time / 4e-6) * np.sin(2 * np.pi * time / 4e-6)
    phase = np.arctan(2 * np.pi)
    high = 3e-3 * np.sin(phase) * np.exp(-phase / (2 * np.pi))
    low = -3e-3 * np.sin(phase) * np.exp(-phase / (2 * np.pi) - 0.5)
    assert measure.peak(time, vref, 0, 20e-6) - 1.0 == pytest.approx(high, rel=1e-3)
    # the crest of the inverted ring is the trough
    assert 1.0 - measure.peak(time, 2.0 - vref, 0, 20e-6) == pytest.approx(low, rel=1e-3)
    # on the way down to the trough the window's start is the peak
    assert measure.peak(time, vref, 2.2e-6, 2.8e-6) == pytest.approx(np.interp(2.2e-6, time, vref))
    with pytest.raises(measure.MeasureError):
        measure.peak(time, vref, 0, 21e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, np.full_like(time, np.nan), 0, 1e-6)


def _pin_current(volts, zeros, scale=1e-6):
    current = scale * np.ones_like(volts)
    for zero in zeros:
        current = current * (volts - zero)
    return current


def test_operating_points_one_and_three():
    volts = np.arange(0, 3.3001, 0.005)
    assert measure.count_operating_points(volts, _pin_current(volts, [2.1234]), 1e-9) == 1
    assert measure.count_operating_points(volts, -_pin_current(volts, [2.1234]), 1e-9) == 1
    assert measure.count_operating_points(volts, _pin_current(volts, [0.61, 1.53, 2.47]), 1e-9) == 3


def test_operating_points_ignore_the_all_off_tail():
    volts = np.arange(0, 3.3001, 0.005)
    # one crossing at 2.2 V, then the current fades to a picoampere and wobbles about zero near AVDD
    current = np.where(volts < 2.6, 1e-6 * (2.2 - volts), -0.4e-6 * np.exp(-(volts - 2.6) / 0.03))
    current = current + 1e-12 * np.sin(volts * 400)
    assert measure.count_operating_points(volts, current, 1e-9) == 1
    # with no floor at all, the wobble would read as many crossings
    assert measure.count_operating_points(volts, current, 1e-13) > 3


@pytest.mark.parametrize("volts, current, floor", [
    ([], [], 1e-9),
    ([1.0], [1e-6], 1e-9),
    ([0.0, 1.0, 2.0], [1e-6, np.nan, -1e-6], 1e-9),
    ([0.0, 1.0], [1e-6], 1e-9),
    ([0.0, 2.0, 1.0], [1e-6, -1e-6, 1e-6], 1e-9),
    ([0.0, 1.0, 2.0], [1e-12, -1e-12, 1e-12], 1e-9),
    ([0.0, 1.0, 2.0], [1e-6, -1e-6, 1e-6], 0.0),
])
def test_operating_points_reject_garbled_input(volts, current, floor):
    with pytest.raises(measure.MeasureError):
        measure.count_operating_points(volts, current, floor)


def test_toggles_after_both_edges():
    time = np.linspace(0, 10e-6, 1001)
    rising = np.where(time > 6e-6, 1.2, 0.0)
    falling = 1.2 - rising
    for enable in (rising, falling):
        assert measure.toggles_after(time, enable, 0.6, 5e-6)
        assert not measure.toggles_after(time, enable, 0.6, 6.5e-6)
    assert not measure.toggles_after(time, np.full_like(time, 1.2), 0.6, 0.0)


def test_toggles_after_rejects_bad_input():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.toggles_after(time, np.zeros(10), 0.6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.toggles_after(time[::-1], np.zeros(11), 0.6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.toggles_after(time, np.zeros(11), 0.6, 11e-6)
    with pytest.raises(measure.MeasureError):
        measure.toggles_after(time, np.full(11, np.nan), 0.6, 1e-6)



def _first_order(freq, a, b, pole):
    s = 2j * np.pi * np.asarray(freq)
    return a + b * s / (1 + s / (2 * np.pi * pole))


def test_ramp_term_known_answer_and_sign():
    freq = np.logspace(2, 7, 51)
    for b in (1.7e-7, -2.8e-8):
        h = _first_order(freq, 1e-3, b, 1e6)
        assert measure.ramp_term(freq, h.real, h.imag) == pytest.approx(b, rel=1e-3)


def test_ramp_term_ignores_the_static_term():
    freq = np.logspace(2, 7, 51)
    small = _first_order(freq, 1e-3, 6e-8, 1e6)
    large = _first_order(freq, 0.5, 6e-8, 1e6)
    assert measure.ramp_term(freq, small.real, small.imag) == pytest.approx(
        measure.ramp_term(freq, large.real, large.imag), rel=1e-6)


def test_ramp_term_refuses_a_sweep_that_starts_too_high():
    # a pole at 1 kHz: at 100 kHz and up, Im H / w is far from its low-frequency value
    freq = np.logspace(5, 7, 21)
    h = _first_order(freq, 1e-3, 1e-7, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.ramp_term(freq, h.real, h.imag)


@pytest.mark.parametrize("freq, real, imag", [
    ([100.0], [1e-3], [1e-5]),
    ([100.0, 1000.0], [1e-3, float("nan")], [1e-5, 1e-4]),
    ([1000.0, 100.0], [1e-3, 1e-3], [1e-4, 1e-5]),
    ([0.0, 100.0], [1e-3, 1e-3], [0.0, 1e-5]),
    ([100.0, 1000.0], [1e-3], [1e-5, 1e-4]),
])
def test_ramp_term_refuses_garbled_data(freq, real, imag):
    with pytest.raises(measure.MeasureError):
        measure.ramp_term(freq, real, imag)


def test_largest_slope_known_answer():
    # flat to 3.0 V, then 3.5 mV down to 3.6 V: 0.35 % of 1 V over 0.6 V
    supplies = [1.8, 2.4, 3.0, 3.6]
    values = [1.0, 1.0, 1.0, 0.9965]
    mean = np.mean(values)
    expected = 3.5e-3 / 0.6 / mean * 100
    assert measure.largest_slope_pct_per_v(supplies, values) == pytest.approx(expected)
    # the same points in another order, and the steep step first
    assert measure.largest_slope_pct_per_v(supplies[::-1], values[::-1]) == pytest.approx(expected)
    assert measure.largest_slope_pct_per_v([1.8, 2.4, 3.0, 3.6], [0.9965, 1.0, 1.0, 1.0]) == pytest.approx(expected)
    # the whole-range figure hides it: 0.35 % over 1.8 V
    assert measure.line_regulation_pct_per_v(supplies, values) == pytest.approx(expected / 3)


def test_largest_slope_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.largest_slope_pct_per_v([3.3], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.largest_slope_pct_per_v([1.8, 1.8], [1.0, 1.001])
    with pytest.raises(measure.MeasureError):
        measure.largest_slope_pct_per_v([1.8, 3.6], [1.0, float("nan")])


def test_loop_gain_margin_bound_takes_a_bump_after_unity():
    freq = np.logspace(1, 8, 1401)
    mag, phase = _loop(freq, 1000.0, [100.0, 1e6])
    # a resonance 12 dB below 0 dB at 1 MHz, after the unity crossing, with the phase held above -180
    bump = np.where((freq > 0.9e6) & (freq < 1.1e6), -12.0 - mag, 0.0)
    fig = measure.loop_margins(freq, mag + bump, phase)
    assert fig["gm_db"] == pytest.approx(12.0, abs=0.01)
    # the same bump at 14 dB reads 14 dB: a factor the other way would read the gain, not its distance
    bump = np.where((freq > 0.9e6) & (freq < 1.1e6), -14.0 - mag, 0.0)
    assert measure.loop_margins(freq, mag + bump, phase)["gm_db"] == pytest.approx(14.0, abs=0.01)


def _dips(time, first, second):
    """1 V with a Gaussian bump of FIRST volts at 20 us and one of SECOND volts at 60 us, 2 us wide."""
    return 1.0 + first * np.exp(-((time - 20e-6) / 2e-6) ** 2) + second * np.exp(-((time - 60e-6) / 2e-6) ** 2)


def test_largest_error_known_answer_either_side_and_order():
    time = np.linspace(0, 100e-6, 10001)
    # a 3 mV rise and a 5 mV fall, in both orders: the fall is the largest error either way
    assert measure.largest_error_pct(time, _dips(time, 3e-3, -5e-3), 0, 100e-6) == pytest.approx(0.5, rel=1e-4)
    assert measure.largest_error_pct(time, _dips(time, -5e-3, 3e-3), 0, 100e-6) == pytest.approx(0.5, rel=1e-4)
    # a 10 mV rise after a 2 mV fall, and before it
    assert measure.largest_error_pct(time, _dips(time, -2e-3, 10e-3), 0, 100e-6) == pytest.approx(1.0, rel=1e-4)
    assert measure.largest_error_pct(time, _dips(time, 10e-3, -2e-3), 0, 100e-6) == pytest.approx(1.0, rel=1e-4)
    # a window that starts after the first bump sees only the second
    assert measure.largest_error_pct(time, _dips(time, 10e-3, -2e-3), 40e-6, 100e-6) == pytest.approx(0.2, rel=1e-4)


def test_largest_error_is_taken_from_the_value_at_the_window_end():
    time = np.linspace(0, 100e-6, 10001)
    # VREF rising linearly from 0.99 to 1.01 V: the error from 1.01 V at the end is 0.02 V, not 0.01 V
    ramp = 0.99 + 0.02 * time / 100e-6
    assert measure.largest_error_pct(time, ramp, 0, 100e-6) == pytest.approx(2 / 1.01, rel=1e-6)
    assert measure.largest_error_pct(time, ramp, 50e-6, 100e-6) == pytest.approx(1 / 1.01, rel=1e-6)
    assert measure.largest_error_pct(time, ramp, 0, 50e-6) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("case", ["outside", "empty", "nan", "length", "zero"])
def test_largest_error_rejects_bad_input(case):
    time = np.linspace(0, 100e-6, 101)
    vref = np.ones_like(time)
    window = (10e-6, 90e-6)
    if case == "outside":
        window = (10e-6, 110e-6)
    elif case == "empty":
        window = (50e-6, 50e-6)
    elif case == "nan":
        vref[40] = np.nan
    elif case == "length":
        vref = vref[:-1]
    elif case == "zero":
        vref = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.largest_error_pct(time, vref, *window)
