"""Figures taken from simulated waveforms and sweeps."""
import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be taken from the data it was given."""


def _clean(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    length = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != length:
            raise MeasureError("arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(a)):
            raise MeasureError("data holds NaN or infinity")
    return out


def _series(time, signal):
    time, signal = _clean(time, signal)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, signal


def _window(time, signal, start, stop):
    time, signal = _clean(time, signal)
    if stop <= start:
        raise MeasureError("window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the waveform")
    return time, signal


def box_tc_ppm(temps, values):
    """Box-method temperature coefficient: (max - min) / (mean * span) in ppm per kelvin."""
    temps, values = _clean(temps, values)
    if len(temps) < 2:
        raise MeasureError("box method needs at least two temperatures")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("temperatures span no range")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("reference voltage is not positive")
    return (values.max() - values.min()) / (mean * span) * 1e6


def line_regulation_pct_per_v(supplies, values):
    """Largest excursion of the output over the supply range, in percent of its mean per volt."""
    supplies, values = _clean(supplies, values)
    if len(supplies) < 2:
        raise MeasureError("line regulation needs at least two supplies")
    span = supplies.max() - supplies.min()
    if span <= 0:
        raise MeasureError("supplies span no range")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("output is not positive")
    return (values.max() - values.min()) / mean / span * 100


def largest_slope_pct_per_v(supplies, values):
    """Largest slope of the output between neighbouring supplies, in percent of its mean per volt."""
    supplies, values = _clean(supplies, values)
    if len(supplies) < 2:
        raise MeasureError("a slope needs at least two supplies")
    order = np.argsort(supplies)
    supplies, values = supplies[order], values[order]
    steps = np.diff(supplies)
    if np.any(steps <= 0):
        raise MeasureError("two points share one supply")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("output is not positive")
    return float(np.max(np.abs(np.diff(values)) / steps) / mean * 100)


def crossing_time(time, signal, level, rising=True, after=0.0):
    """First time after `after` at which the signal crosses `level` in the given direction."""
    time, signal = _series(time, signal)
    above = signal >= level
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        if rising and above[i] and not above[i - 1] or not rising and not above[i] and above[i - 1]:
            t0, t1, y0, y1 = time[i - 1], time[i], signal[i - 1], signal[i]
            crossing = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
            return max(crossing, after)
    raise MeasureError(f"signal never crosses {level} {'rising' if rising else 'falling'} after {after}")


def value_at(time, signal, at):
    """Signal at one instant, interpolated linearly."""
    time, signal = _clean(time, signal)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at} lies outside the waveform")
    return float(np.interp(at, time, signal))


def average(time, signal, start, stop):
    """Time average of a waveform between two instants, by the trapezoid rule."""
    time, signal = _window(time, signal, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def _inside(time, signal, start, stop):
    time, signal = _window(time, signal, start, stop)
    inside = signal[(time > start) & (time < stop)]
    return np.concatenate((np.interp([start, stop], time, signal), inside))


def span(time, signal, start, stop):
    """Peak-to-peak of a waveform between two instants, the window's ends interpolated."""
    values = _inside(time, signal, start, stop)
    return float(values.max() - values.min())


def peak(time, signal, start, stop):
    """Largest value of a waveform between two instants, the window's ends interpolated."""
    return float(_inside(time, signal, start, stop).max())


def largest_error_pct(time, signal, start, stop):
    """Largest distance of a waveform from its value at STOP between two instants, either side of it,
    in per cent of that value; the window's ends interpolated."""
    values = _inside(time, signal, start, stop)
    final = value_at(time, signal, stop)
    if final == 0:
        raise MeasureError("final value is zero")
    return float(np.max(np.abs(values - final)) / abs(final) * 100)


def toggles_after(time, signal, level, after):
    """Whether a logic waveform crosses `level`, either way, after the given instant."""
    time, signal = _series(time, signal)
    if not time[0] <= after <= time[-1]:
        raise MeasureError(f"{after} lies outside the waveform")
    above = signal >= level
    from_index = max(int(np.searchsorted(time, after, side="right")) - 1, 0)
    return bool(np.any(above[from_index + 1:] != above[from_index:-1]))


def settle_error_pct(time, signal, at, final_start, final_stop):
    """Error of the signal at one instant from its final value, in percent of the final value."""
    final = average(time, signal, final_start, final_stop)
    if final == 0:
        raise MeasureError("final value is zero")
    return abs(value_at(time, signal, at) - final) / abs(final) * 100


def choose_trim(codes, values, target=1.0):
    """Code whose output lies closest to the target; the lower code wins a tie."""
    codes, values = _clean(codes, values)
    if len(codes) == 0:
        raise MeasureError("no codes to choose from")
    if len(set(codes.tolist())) != len(codes):
        raise MeasureError("a code appears twice")
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    best = int(np.argmin(np.abs(values - target)))
    return int(codes[best])


def is_monotonic(values):
    """True when the trim steps all move the output the same way."""
    steps = np.diff(np.asarray(values, dtype=float))
    return bool(np.all(steps > 0) or np.all(steps < 0))


def nearest_trim_code(codes, values, target=1.0, all_codes=range(16)):
    """Trim code whose VREF lies nearest the target, from VREF at three codes. R1's binary segments
    give VREF(code) = a + b / (c0 - code); the three points fix a, b and c0 exactly, and the
    prediction is taken at every code. The lower code wins a tie. Returns the code and the
    predicted VREF of every code."""
    codes, values = _clean(codes, values)
    if len(codes) != 3:
        raise MeasureError(f"the fit needs VREF at three codes, not {len(codes)}")
    order = np.argsort(codes)
    (x0, x1, x2), (y0, y1, y2) = codes[order], values[order]
    if not x0 < x1 < x2:
        raise MeasureError("a code appears twice")
    slope_low, slope_high = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    if slope_low * slope_high <= 0:
        raise MeasureError("VREF is not monotonic in the code")
    everything = np.asarray(list(all_codes), dtype=float)
    ratio = slope_low / slope_high
    if abs(ratio - 1) < 1e-9:
        predicted = y0 + slope_low * (everything - x0)
    else:
        pole = (ratio * x0 - x2) / (ratio - 1)
        if everything.min() <= pole <= everything.max():
            raise MeasureError(f"the fit puts its pole at code {pole:.2f}, inside the trim range")
        scale = (y1 - y0) * (pole - x1) * (pole - x0) / (x1 - x0)
        predicted = y0 - scale / (pole - x0) + scale / (pole - everything)
    best = int(np.argmin(np.abs(predicted - target)))
    return int(everything[best]), predicted


def count_operating_points(volts, currents, floor):
    """Sign changes of the pin current over a DC sweep of the opened loop, each a point where the
    closed loop can rest. Points whose current is below the floor are left out, so that the all-off
    state, where every current fades to nothing, counts as no crossing."""
    volts, currents = _clean(volts, currents)
    if len(volts) < 2:
        raise MeasureError("the sweep has fewer than two points")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the sweep voltages are not increasing")
    if not floor > 0:
        raise MeasureError("the floor must be positive")
    strong = np.sign(currents[np.abs(currents) >= floor])
    if len(strong) == 0:
        raise MeasureError("the pin current never reaches the floor")
    return int(np.count_nonzero(strong[1:] != strong[:-1]))


def loop_margins(freq, mag_db, phase_deg):
    """Phase and gain margins of a loop gain given as magnitude (dB) and phase (degrees, unwrapped
    from 0 at DC towards -180 and beyond). Also the unity-gain and -180 degree frequencies, the DC
    gain and the dominant pole, where the gain is 3 dB below its value at the lowest frequency."""
    freq, mag_db, phase_deg = _clean(freq, mag_db, phase_deg)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not increasing")
    if mag_db[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase = phase - 360 * np.floor((phase[0] + 180) / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase at the lowest frequency is {phase[0]:.0f} deg: not negative feedback")

    def first_fall(values, level):
        for i in range(1, len(values)):
            if values[i - 1] >= level > values[i]:
                k = (level - values[i - 1]) / (values[i] - values[i - 1])
                return i - 1, k
        return None

    cross = first_fall(mag_db, 0.0)
    if cross is None:
        raise MeasureError("loop gain never falls through 0 dB")
    i, k = cross
    ugf = freq[i] * (freq[i + 1] / freq[i]) ** k
    pm = 180 + phase[i] + k * (phase[i + 1] - phase[i])
    turn = first_fall(phase, -180.0)
    if turn is None:
        # the phase never reaches -180 deg in the sweep: the margin is taken as the distance from 0 dB of
        # the highest peak of the loop gain after the unity crossing, or of its last point
        f180 = math.inf
        after = mag_db[i + 1:]
        peaks = [after[k] for k in range(1, len(after) - 1) if after[k - 1] <= after[k] >= after[k + 1]]
        gm = -float(max(peaks + [after[-1]]))
    else:
        j, q = turn
        f180 = freq[j] * (freq[j + 1] / freq[j]) ** q
        gm = -(mag_db[j] + q * (mag_db[j + 1] - mag_db[j]))
    pole = first_fall(mag_db, mag_db[0] - 3.0)
    p1 = freq[pole[0]] * (freq[pole[0] + 1] / freq[pole[0]]) ** pole[1] if pole else math.nan
    return {"pm_deg": pm, "gm_db": gm, "ugf_hz": ugf, "f180_hz": f180, "dc_gain_db": float(mag_db[0]),
            "p1_hz": p1}




def ramp_term(freq, real, imag, agree=0.05):
    """The first-order term b of a response H(s) = a + b s + ..., from H(j 2 pi f) at its two lowest
    frequencies: b = Im H / (2 pi f). A ramp of slope r at the input then holds the output b r away
    from its static value. The two lowest frequencies must give b within AGREE of each other, or the
    sweep does not start low enough for the first-order term to stand alone."""
    freq, real, imag = _clean(freq, real, imag)
    if len(freq) < 2:
        raise MeasureError("the response needs at least two frequencies")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not positive and increasing")
    first, second = (imag[:2] / (2 * math.pi * freq[:2]))
    if abs(first - second) > agree * max(abs(first), abs(second)):
        raise MeasureError(f"the first-order term is {first:.4g} s at {freq[0]:g} Hz and {second:.4g} s at "
                           f"{freq[1]:g} Hz: the sweep does not start low enough")
    return float(first)
