# Parameter extraction from block curves

import numpy as np


class ExtractError(Exception):
    pass


def checked(x, y, name, points=5):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ExtractError(f"{name}: x and y differ in shape ({x.shape} against {y.shape})")
    if x.size < points:
        raise ExtractError(f"{name}: {x.size} points, at least {points} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ExtractError(f"{name}: NaN or infinity in the data")
    return x, y


def ascending(x, y):
    order = np.argsort(x, kind="stable")
    return x[order], y[order]


def zero_crossing(x, y, name="curve"):
    """The x at which y changes sign, by linear interpolation; it must change sign exactly once."""
    x, y = checked(x, y, name, points=2)
    x, y = ascending(x, y)
    signed = np.nonzero(np.sign(y))[0]
    changes = np.nonzero(np.sign(y[signed[1:]]) != np.sign(y[signed[:-1]]))[0]
    if changes.size == 0:
        raise ExtractError(f"{name}: never crosses zero ({y.min():.4g} to {y.max():.4g})")
    if changes.size > 1:
        raise ExtractError(f"{name}: crosses zero {changes.size} times")
    before, after = signed[changes[0]], signed[changes[0] + 1]
    if after > before + 1:
        return float(np.mean(x[before + 1:after]))
    return float(x[before] - y[before] * (x[after] - x[before]) / (y[after] - y[before]))


def slope_at(x, y, x0, span, name="curve"):
    """Least-squares slope of y over x within span/2 of x0."""
    x, y = checked(x, y, name, points=2)
    inside = np.abs(x - x0) <= span / 2
    if np.count_nonzero(inside) < 3:
        raise ExtractError(f"{name}: fewer than 3 points within {span:.3g} of {x0:.4g}")
    return float(np.polyfit(x[inside] - x0, y[inside], 1)[0])


def limits(x, y, name="curve", flat=0.1):
    """The highest and the lowest level of a limiting curve, which must flatten at both ends."""
    x, y = checked(x, y, name)
    x, y = ascending(x, y)
    middle = np.max(np.abs(np.gradient(y, x)))
    for end, part in (("low", slice(0, 3)), ("high", slice(-3, None))):
        edge = np.abs(np.polyfit(x[part], y[part], 1)[0])
        if edge > flat * middle:
            raise ExtractError(f"{name}: does not limit at the {end} end "
                               f"(slope {edge:.3g} against {middle:.3g} at the middle)")
    return float(np.max(y)), float(np.min(y))


def thresholds(rising_x, rising_y, falling_x, falling_y, level, name="detector"):
    """Input levels at which a hysteretic output passes level, on the rising and the falling sweep."""
    result = []
    for direction, x, y in (("rising", rising_x, rising_y), ("falling", falling_x, falling_y)):
        x, y = checked(x, y, f"{name} {direction}", points=2)
        high = y > level
        changes = np.nonzero(high[1:] != high[:-1])[0]
        if changes.size != 1:
            raise ExtractError(f"{name}: {changes.size} transitions on the {direction} sweep, expected 1")
        i = changes[0]
        result.append(float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])))
    rise, fall = result
    if rise <= fall:
        raise ExtractError(f"{name}: rising threshold {rise:.4g} V is not above falling {fall:.4g} V")
    return rise, fall


def first_crossing(t, x, level, after, name="waveform"):
    """First time after a given time at which x passes level, in either direction."""
    t, x = checked(t, x, name, points=2)
    start = np.searchsorted(t, after)
    high = x[start:] > level
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if changes.size == 0:
        raise ExtractError(f"{name}: never passes {level:.4g} after {after:.4g}")
    i = start + changes[0]
    return float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))


def settle_time(t, x, after, fraction, name="waveform", hold=0.2):
    """Time after a given time from which x stays within fraction of its change to the final value.

    The settled stretch must last at least hold of the record after that time, so that a
    waveform still moving at the end gives no figure."""
    t, x = checked(t, x, name)
    start = np.searchsorted(t, after)
    final = x[-1]
    change = abs(final - x[start])
    if change == 0:
        raise ExtractError(f"{name}: does not move after {after:.4g}")
    outside = np.nonzero(np.abs(x[start:] - final) > fraction * change)[0]
    if outside.size == 0:
        return 0.0
    settled = t[start + outside[-1] + 1] - after
    if t[-1] - after - settled < hold * (t[-1] - after):
        raise ExtractError(f"{name}: still outside {fraction:.0%} of its change until "
                           f"{settled:.4g} after {after:.4g}, too near the end")
    return float(settled)


def capacitance(frequency, current, name="admittance"):
    """Capacitance from the imaginary part of a current driven by 1 V, at the lowest frequency."""
    frequency, current = checked(frequency, current, name, points=1)
    if frequency[0] <= 0:
        raise ExtractError(f"{name}: frequency must be positive")
    return float(current[0] / (2 * np.pi * frequency[0]))


def corner_frequency(frequency, magnitude, name="response"):
    """Frequency at which a magnitude has fallen 3 dB below its low-frequency value."""
    frequency, magnitude = checked(frequency, magnitude, name)
    if frequency[0] <= 0 or np.any(magnitude <= 0):
        raise ExtractError(f"{name}: frequency and magnitude must be positive")
    target = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise ExtractError(f"{name}: does not fall 3 dB by {frequency[-1]:.4g} Hz")
    i = below[0]
    fraction = np.log(magnitude[i - 1] / target) / np.log(magnitude[i - 1] / magnitude[i])
    return float(np.exp(np.log(frequency[i - 1]) + fraction * np.log(frequency[i] / frequency[i - 1])))


def quadratic(levels, values, centre):
    """Coefficients a0, a1, a2 of a0 + a1 (x - centre) + a2 (x - centre)^2 through three points."""
    levels = np.asarray(levels, dtype=float) - centre
    values = np.asarray(values, dtype=float)
    if levels.size != 3 or values.size != 3 or np.unique(levels).size != 3:
        raise ExtractError("quadratic: three points at distinct levels are needed")
    a2, a1, a0 = np.polyfit(levels, values, 2)
    return float(a0), float(a1), float(a2)


def detector_slope(vhalf, loop_h):
    """Slope k of ds/dt = (tanh(k x + h s) - s)/tau whose fold lies at x = +-vhalf."""
    if vhalf <= 0 or loop_h <= 1:
        raise ExtractError(f"detector: needs vhalf > 0 and h > 1 (got {vhalf:.3g}, {loop_h:.3g})")
    fold = np.sqrt(1 - 1 / loop_h)
    return float((loop_h * fold - np.arctanh(fold)) / vhalf)


def detector_tau(delay, low, high, vhalf, loop_h, steps=20000):
    """Time constant tau at which the detector state crosses zero delay after x steps from low to high."""
    if delay <= 0:
        raise ExtractError(f"detector: delay {delay:.3g} s must be positive")
    if not (low < -vhalf and high > vhalf):
        raise ExtractError(f"detector: the step {low:.3g} V to {high:.3g} V must cross both folds at +-{vhalf:.3g} V")
    k = detector_slope(vhalf, loop_h)

    # Start on the lower branch, settled at the low input
    state = -1.0
    for _ in range(200):
        state = np.tanh(k * low + loop_h * state)

    # Integrate in units of tau until the state passes zero
    step = 1e-3
    for count in range(steps):
        rate = np.tanh(k * high + loop_h * state) - state
        middle = state + 0.5 * step * rate
        rate = np.tanh(k * high + loop_h * middle) - middle
        new = state + step * rate
        if new >= 0:
            units = (count + state / (state - new)) * step
            return float(delay / units)
        state = new
    raise ExtractError("detector: the state never crossed zero")
