"""Fits of the Verilog-A model's parameters (model/kapseg.va) to block runs."""
import numpy as np

K_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
TNOM = 300.15
NPN_RATIO = 8.0
# a unit current below this counts as off: 40 uV at VREF, about what a unit's switching leaves
# unsettled after 16 us
UNIT_FLOOR = 1e-9


class FitError(ValueError):
    """Data that the fit cannot use."""


def _arrays(*columns):
    arrays = [np.asarray(c, dtype=float) for c in columns]
    if any(a.ndim != 1 for a in arrays) or len({a.size for a in arrays}) != 1:
        raise FitError("columns of unequal length")
    if any(not np.all(np.isfinite(a)) for a in arrays):
        raise FitError("a column holds NaN or infinity")
    return arrays


def _least_squares(basis, values):
    """Coefficients of BASIS's columns that fit VALUES, and the largest residual."""
    params, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return params, float(np.max(np.abs(values - basis @ params)))


def kelvin(temps_c):
    return np.asarray(temps_c, dtype=float) + KELVIN


def vbe_basis(temps_c):
    """Columns of V_BE(T) = vg0 (1 - T/Tn) + vbe0 T/Tn - xti Vt ln(T/Tn), for (vg0, vbe0, xti)."""
    t = kelvin(temps_c)
    return np.column_stack([1 - t / TNOM, t / TNOM, -K_OVER_Q * t * np.log(t / TNOM)])


def vbe(temps_c, vg0, vbe0, xti):
    return vbe_basis(temps_c) @ np.array([vg0, vbe0, xti])


def dvbe(temps_c):
    return K_OVER_Q * kelvin(temps_c) * np.log(NPN_RATIO)


def fit_vbe(temps_c, values):
    """vg0, vbe0 and xti of V_BE against temperature, and the largest residual in V."""
    temps_c, values = _arrays(temps_c, values)
    if temps_c.size < 4:
        raise FitError("V_BE needs four temperatures or more")
    params, residual = _least_squares(vbe_basis(temps_c), values)
    return dict(zip(("vg0", "vbe0", "xti"), params)), residual


def quadratic_basis(temps_c):
    x = kelvin(temps_c) - TNOM
    return np.column_stack([np.ones_like(x), x * x])


def fit_ota_offset(temps_c, values):
    """os0 and os2 of the OTA's offset as the core sees it, V(B) - V(A) = os0 + os2 (T - Tn)^2, and the
    largest residual in V."""
    temps_c, values = _arrays(temps_c, values)
    if temps_c.size < 3:
        raise FitError("the offset needs three temperatures or more")
    params, residual = _least_squares(quadratic_basis(temps_c), values)
    return {"os0": params[0], "os2": params[1]}, residual


def ota_offset(temps_c, os0, os2):
    return quadratic_basis(temps_c) @ np.array([os0, os2])


def ptat_basis(temps_c):
    x = kelvin(temps_c) - TNOM
    return np.column_stack([dvbe(temps_c), np.ones_like(x), x * x])


def fit_ptat(temps_c, values):
    """ptat_n, ptat_offset and ptat_bow of the voltage across R1, ptat_n dV_BE + ptat_offset +
    ptat_bow (T - Tn)^2, and the largest residual in V."""
    temps_c, values = _arrays(temps_c, values)
    if temps_c.size < 4:
        raise FitError("the PTAT voltage needs four temperatures or more")
    params, residual = _least_squares(ptat_basis(temps_c), values)
    return dict(zip(("ptat_n", "ptat_offset", "ptat_bow"), params)), residual


def ptat(temps_c, ptat_n, ptat_offset, ptat_bow):
    return ptat_basis(temps_c) @ np.array([ptat_n, ptat_offset, ptat_bow])


def fit_core(ctat, ptat_values, vref):
    """gain_vbe, gain_ptat and offset of VREF = gain_vbe V(B) + gain_ptat V(R1) + offset, from the
    measured voltages, and the largest residual in V. The two gains are 2 RL/R2 and 2 RL/R1."""
    ctat, ptat_values, vref = _arrays(ctat, ptat_values, vref)
    if vref.size < 4:
        raise FitError("the core needs four temperatures or more")
    basis = np.column_stack([ctat, ptat_values, np.ones_like(vref)])
    params, residual = _least_squares(basis, vref)
    return dict(zip(("gain_vbe", "gain_ptat", "offset"), params)), residual


def fit_resistor(temps_c, values):
    """r0, tc1 and tc2 of R(T) = r0 (1 + tc1 (T - Tn) + tc2 (T - Tn)^2)."""
    temps_c, values = _arrays(temps_c, values)
    if temps_c.size < 3 or np.any(values <= 0):
        raise FitError("a resistor needs three positive values or more")
    x = kelvin(temps_c) - TNOM
    c2, c1, c0 = np.polyfit(x, values, 2)
    return {"r0": c0, "tc1": c1 / c0, "tc2": c2 / c0}


def resistor(temps_c, r0, tc1, tc2):
    x = kelvin(temps_c) - TNOM
    return r0 * (1 + tc1 * x + tc2 * x * x)


def fit_unit(currents, ctat, ptat_values, hot, zero=None):
    """gp and gc of one unit, whose current is max(0, gp V(R1) - gc V(B)) (hot) or its negative (cold),
    from its currents at temperatures where the core's two voltages were CTAT and PTAT_VALUES. Two
    points on or more above UNIT_FLOOR give a least-squares fit; one point is fitted with the zero put
    where the two voltages are ZERO (at the unit's comparator threshold, where the design puts it);
    none gives zeros."""
    currents, ctat, ptat_values = _arrays(currents, ctat, ptat_values)
    on = currents > UNIT_FLOOR
    sign = 1.0 if hot else -1.0
    if np.count_nonzero(on) >= 2:
        basis = sign * np.column_stack([ptat_values[on], -ctat[on]])
        (gp, gc), *_ = np.linalg.lstsq(basis, currents[on], rcond=None)
        return {"gp": float(gp), "gc": float(gc)}
    if np.count_nonzero(on) == 1:
        if zero is None:
            raise FitError("one point on and no zero to anchor the unit")
        ctat_zero, ptat_zero = zero
        ratio = ptat_zero / ctat_zero
        # current = sign * gp * (V(R1) - V(B) ratio)
        shape = sign * (ptat_values[on][0] - ctat[on][0] * ratio)
        if shape <= 0:
            raise FitError("the unit's one point lies on the wrong side of its zero")
        gp = currents[on][0] / shape
        return {"gp": float(gp), "gc": float(gp * ratio)}
    return {"gp": 0.0, "gc": 0.0}


def unit_current(ctat, ptat_values, unit, hot):
    raw = unit["gp"] * np.asarray(ptat_values) - unit["gc"] * np.asarray(ctat)
    return np.maximum(raw if hot else -raw, 0.0)


def trip_points(ramp, output, vdd):
    """The ramp's value where OUTPUT crosses VDD/2 rising and where it crosses falling, in that order.
    The ramp must rise and then fall, and OUTPUT must cross each way exactly once."""
    ramp, output = _arrays(ramp, output)
    high = output > vdd / 2
    changes = np.flatnonzero(high[1:] != high[:-1])
    if changes.size != 2:
        raise FitError(f"the comparator's output crossed {changes.size} times, not twice")
    found = []
    for k in changes:
        # linear interpolation between the two samples around the crossing
        a, b = output[k] - vdd / 2, output[k + 1] - vdd / 2
        found.append((bool(high[k + 1]), ramp[k] + (ramp[k + 1] - ramp[k]) * a / (a - b)))
    (first_up, first), (second_up, second) = found
    if not first_up or second_up:
        raise FitError("the output fell before it rose")
    return first, second


def crossing_temperature(temps_c, values, level, reach=60.0):
    """Temperature where a smooth fit (quadratic) of VALUES against temperature equals LEVEL. One crossing
    within the temperatures given is taken; without one, the crossing nearest them within REACH kelvin
    outside them, as a threshold that a trim has moved beyond the range."""
    temps_c, values = _arrays(temps_c, values)
    if temps_c.size < 3:
        raise FitError("a crossing needs three temperatures or more")
    low, high = temps_c.min(), temps_c.max()
    poly = np.polyfit(temps_c, values, 2)
    poly[-1] -= level
    roots = [r.real for r in np.roots(poly) if abs(r.imag) < 1e-9 and low - reach <= r.real <= high + reach]
    inside = [r for r in roots if low <= r <= high]
    if len(inside) > 1:
        raise FitError(f"{len(inside)} crossings of {level:.4f} V between {low:g} and {high:g} C")
    if inside:
        return float(inside[0])
    if not roots:
        raise FitError(f"no crossing of {level:.4f} V within {reach:g} K of {low:g} to {high:g} C")
    return float(min(roots, key=lambda r: low - r if r < low else r - high))


def fit_trim(codes, values, code_fit, ptat):
    """trim_step, the share of R1 that one code removes, from VREF at CODES, where VREF at a code c is
    V(code_fit) + PTAT (1 / (1 - step (c - code_fit)) - 1) and PTAT is the core's PTAT term at code_fit.
    Returns the step and the largest residual in V."""
    codes, values = _arrays(codes, values)
    if codes.size < 3 or ptat <= 0:
        raise FitError("the trim needs three codes and a positive PTAT term")
    best = None
    # R1's share of one code is a few per cent; step it finely and refine once
    for grid in (np.linspace(1e-4, 0.05, 500), None):
        if grid is None:
            grid = np.linspace(best[1] - 1e-4, best[1] + 1e-4, 201)
        for step in grid:
            shape = ptat * (1 / (1 - step * (codes - code_fit)) - 1)
            anchor = np.mean(values - shape)
            residual = float(np.max(np.abs(values - shape - anchor)))
            if best is None or residual < best[0]:
                best = (residual, float(step))
    return best[1], best[0]


def settling_time(time, signal, final, fraction, after):
    """Time after AFTER at which SIGNAL last lies further than FRACTION of FINAL from FINAL."""
    time, signal = _arrays(time, signal)
    inside = time >= after
    if np.count_nonzero(inside) < 2 or final == 0:
        raise FitError("no waveform to settle")
    outside = np.abs(signal[inside] - final) > fraction * abs(final)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == outside.size - 1:
        raise FitError("the waveform has not settled by its end")
    return float(time[inside][last + 1] - after)


def two_lag_tau(t_settle, fraction):
    """Time constant of two equal first-order lags in series whose step response comes within FRACTION
    of its final value T_SETTLE after the step: (1 + x) exp(-x) = FRACTION, tau = T_SETTLE / x."""
    if not t_settle > 0 or not 0 < fraction < 1:
        raise FitError("a settling time and a fraction between 0 and 1 are needed")
    low, high = 0.0, 100.0
    for _ in range(200):
        x = 0.5 * (low + high)
        if (1 + x) * np.exp(-x) > fraction:
            low = x
        else:
            high = x
    return t_settle / x
