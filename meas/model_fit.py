"""Fits of the behavioural model's parameters to transistor curves."""

import math

import numpy as np

T_NOMINAL = 27.0
T_SCALE = 100.0


class FitError(ValueError):
    pass


def _finite(*values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"not finite: {values}")
    return array


# CODE LAW
# R(code) = Rs + Rk code^-p, through the codes 1, 4 and 15.
def code_law(r1, r4, r15):
    r1, r4, r15 = _finite(r1, r4, r15)
    if not (r1 > r4 > r15 > 0):
        raise FitError(f"R must fall with code: {r1}, {r4}, {r15}")
    target = (r1 - r4) / (r4 - r15)

    def ratio(p):
        return (1 - 4.0 ** -p) / (4.0 ** -p - 15.0 ** -p)

    # The ratio rises with p from ln 4 / ln 3.75 at p = 0.
    low, high = 1e-6, 8.0
    if not (ratio(low) < target < ratio(high)):
        raise FitError(f"no exponent gives the ratio {target:.4f}")
    for _ in range(100):
        middle = (low + high) / 2
        if ratio(middle) < target:
            low = middle
        else:
            high = middle
    p = (low + high) / 2
    rk = (r1 - r4) / (1 - 4.0 ** -p)
    return r1 - rk, rk, p


def code_law_r(rs, rk, p, code):
    return rs + rk * np.asarray(code, dtype=float) ** -p


# TEMPERATURE
def scaled_temperature(temp):
    return (np.asarray(temp, dtype=float) - T_NOMINAL) / T_SCALE


def cubic_in_temperature(temps, values):
    """Least-squares c0..c3 of value = c0 + c1 t + c2 t^2 + c3 t^3."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or len(np.unique(temps)) < 4:
        raise FitError("a cubic needs at least four distinct temperatures")
    _finite(*temps, *values)
    t = scaled_temperature(temps)
    basis = np.vander(t, 4, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return tuple(float(c) for c in coefficients)


def cubic_value(coefficients, temp):
    t = scaled_temperature(temp)
    c0, c1, c2, c3 = coefficients
    return c0 + t * (c1 + t * (c2 + t * c3))


# LARGE SIGNAL
def limit_current(x, ilim, c3, sharpness):
    u = x + c3 * x ** 3 * np.exp(-x * x)
    return ilim * u / (1 + np.abs(u) ** sharpness) ** (1 / sharpness)


def _window(voltage, current, side):
    """How far the sweep goes on one side before the slope rises again.

    Past the terminal window a device at the edge turns on, and the current
    grows once more. The fit stops where the conductance starts to rise.
    """
    slope = np.diff(current) / np.diff(voltage)
    middle = (voltage[1:] + voltage[:-1]) / 2
    chosen = middle * side > 0
    if not np.any(chosen):
        return 0.0
    slope, middle = slope[chosen], middle[chosen] * side
    order = np.argsort(middle)
    slope, middle = slope[order], middle[order]
    tolerance = 0.02 * abs(slope[0])
    for k in range(1, len(slope)):
        if slope[k] > slope[k - 1] + tolerance:
            return float(middle[k - 1])
    return float(min(-voltage[0], voltage[-1]) if side > 0 else min(-voltage[0], voltage[-1]))


def large_signal(voltage, current, r):
    """ilim, c3 and the sharpness n of I = ilim u / (1 + |u|^n)^(1/n).

    u = x + c3 x^3 exp(-x^2) and x = V / (R ilim). The odd part of the curve
    is fitted, so an offset or an even term drops out. R is the small-signal
    resistance at the same code and temperature.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.size < 9:
        raise FitError("the large-signal curve is too short")
    _finite(*voltage, *current, r)
    if r <= 0:
        raise FitError("R must be positive")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    span = min(_window(voltage, current, +1), _window(voltage, current, -1))
    if span <= 0:
        raise FitError("the sweep must cross zero")
    grid = np.linspace(0, span, 81)[1:]
    odd = (np.interp(grid, voltage, current) - np.interp(-grid, voltage, current)) / 2
    peak = float(np.max(odd))
    if peak <= 0 or np.any(np.diff(odd) < -0.01 * peak):
        raise FitError("the current must rise with the voltage")
    if grid[-1] / (r * peak) < 1.2:
        raise FitError("the sweep does not reach the current limit")

    def error(ilim, c3, sharpness):
        model = limit_current(grid / (r * ilim), ilim, c3, sharpness)
        return float(np.sum((model - odd) ** 2))

    def best_ilim(c3, sharpness):
        low, high = 0.7 * peak, 2.0 * peak
        for _ in range(40):
            first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
            if error(first, c3, sharpness) < error(second, c3, sharpness):
                high = second
            else:
                low = first
        return (low + high) / 2

    # Coarse grid over the shape, then a pattern search from its best point.
    shapes = [(c3, sharpness) for c3 in np.arange(-0.6, 1.01, 0.1)
              for sharpness in np.arange(1.0, 8.01, 0.5)]
    fits = [(best_ilim(*shape), *shape) for shape in shapes]
    point = min(fits, key=lambda item: error(*item))
    steps = (0.05 * peak, 0.05, 0.25)
    for _ in range(60):
        candidates = [(point[0] + a * steps[0], point[1] + b * steps[1], point[2] + c * steps[2])
                      for a in (-1, 0, 1) for b in (-1, 0, 1) for c in (-1, 0, 1)]
        candidates = [item for item in candidates if item[0] > 0 and 1.0 <= item[2] <= 12.0]
        best = min(candidates, key=lambda item: error(*item))
        if best == point:
            steps = tuple(step / 2 for step in steps)
        point = best
    return tuple(float(value) for value in point)


# AMPLIFIER
def slope_at(x, y, x0):
    """dy/dx at x0 from the two samples that bracket it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not (x[0] < x0 < x[-1]):
        raise FitError(f"{x0} lies outside the sweep")
    k = int(np.searchsorted(x, x0))
    k = min(max(k, 1), len(x) - 1)
    return (y[k] - y[k - 1]) / (x[k] - x[k - 1])


def edge(x, y, level, rising):
    """The first x where y crosses level, going up or down in x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x) if rising else np.argsort(x)[::-1]
    x, y = x[order], y[order]
    above = y >= level
    if not above[0]:
        raise FitError("the curve starts below the level")
    crossings = np.nonzero(~above)[0]
    if crossings.size == 0:
        raise FitError("the curve never falls below the level")
    k = int(crossings[0])
    fraction = (y[k - 1] - level) / (y[k - 1] - y[k])
    return float(x[k - 1] + fraction * (x[k] - x[k - 1]))


def pole_frequency(freq, gm):
    """Frequency where |gm(f)| falls 3 dB below its low-frequency value."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gm, dtype=complex))
    if freq.size < 3 or not np.all(np.diff(freq) > 0):
        raise FitError("the frequency list must rise")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise FitError("gm does not fall 3 dB within the sweep")
    k = int(below[0])
    if k == 0:
        raise FitError("gm starts below its own level")
    # Interpolate on log scales.
    lf = np.log(freq[k - 1:k + 1])
    lm = np.log(magnitude[k - 1:k + 1])
    fraction = (math.log(level) - lm[0]) / (lm[1] - lm[0])
    return float(math.exp(lf[0] + fraction * (lf[1] - lf[0])))


# LOOP
def phase_margin(freq, loop):
    """Phase margin in degrees and the crossover, at the first unity crossing.

    T is the loop gain with its sign taken so that it is positive at DC, and
    its phase is unwrapped from the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise FitError("the loop gain starts below one")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise FitError("the loop gain never falls below one")
    k = int(below[0])
    lm = np.log(magnitude[k - 1:k + 1])
    fraction = -lm[0] / (lm[1] - lm[0])
    phase = np.unwrap(np.angle(loop))
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossover = math.exp(math.log(freq[k - 1]) + fraction * math.log(freq[k] / freq[k - 1]))
    return 180.0 + math.degrees(at), crossover
