"""Model parameters from block runs: limiter gain and level, poles, swing per ISWING,
offset per control volt."""

import numpy as np

from measure import MeasureError


def _finite(name, *arrays):
    result = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size == 0:
            raise MeasureError(f"{name}: empty or misshapen data")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: non-finite value")
        result.append(array)
    if len({array.size for array in result}) != 1:
        raise MeasureError(f"{name}: arrays differ in length")
    return result


def limiter(x, y, name="limiter"):
    """Small-signal gain at x = 0 and limit level of y = limit * tanh(gain * x / limit).

    The gain is the slope of a line through the three points nearest zero; the limit is half the step between the sweep's two ends, which must
    be flat (slope under a twentieth of the small-signal gain). The gain keeps its sign.
    """
    x, y = _finite(name, x, y)
    if x.size < 11 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: sweep needs at least 11 rising points")
    if x[0] >= 0 or x[-1] <= 0:
        raise MeasureError(f"{name}: sweep does not cross zero")
    near = np.argsort(np.abs(x))[:3]
    gain = np.polyfit(x[near], y[near], 1)[0]
    if gain == 0:
        raise MeasureError(f"{name}: no gain at zero")
    ends = [np.polyfit(x[:3], y[:3], 1)[0], np.polyfit(x[-3:], y[-3:], 1)[0]]
    if max(abs(slope) for slope in ends) > abs(gain) / 20:
        raise MeasureError(f"{name}: output does not limit at the sweep's ends")
    limit = abs(y[-1] - y[0]) / 2
    return float(gain), float(limit)


def two_poles(frequency, response, name="poles", floor_db=-12.0):
    """Two real poles that best fit the magnitude of a response, normalised to its
    lowest-frequency point, down to floor_db. Returns (lower, higher) in Hz."""
    frequency, magnitude = _finite(name, frequency, np.abs(np.asarray(response)))
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: needs at least 10 rising frequencies")
    if magnitude[0] <= 0:
        raise MeasureError(f"{name}: no response at the lowest frequency")
    decibels = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(decibels <= floor_db)[0]
    if below.size == 0:
        raise MeasureError(f"{name}: response never falls {-floor_db:g} dB")
    used = slice(0, below[0] + 1)
    f = frequency[used]
    target = decibels[used]
    grid = np.geomspace(frequency[0] * 2, frequency[-1], 400)
    lower = grid[:, None, None]
    higher = grid[None, :, None]
    fitted = -10 * (np.log10(1 + (f / lower) ** 2) + np.log10(1 + (f / higher) ** 2))
    error = np.sum((fitted - target) ** 2, axis=2)
    error = np.where(np.arange(grid.size)[None, :] >= np.arange(grid.size)[:, None], error, np.inf)
    first, second = np.unravel_index(np.argmin(error), error.shape)
    if first == grid.size - 1 or first == 0:
        raise MeasureError(f"{name}: lower pole at the edge of the search")
    return float(grid[first]), float(grid[second])


def line(x, y, name="line"):
    """Slope and intercept of a least-squares line, with at least two distinct x."""
    x, y = _finite(name, x, y)
    if np.unique(x).size < 2:
        raise MeasureError(f"{name}: needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def capped_line(x, y, name="capped line", margin=0.02):
    """Slope, intercept and cap of y = min(slope * x + intercept, cap), with x rising.

    The line goes through every point but the last; the last point sets the cap when it lies
    more than margin (a fraction) below the line, and otherwise the cap is 0, for none.
    """
    x, y = _finite(name, x, y)
    if x.size < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: needs at least three rising points")
    slope, intercept = line(x[:-1], y[:-1], name)
    on_line = slope * x[-1] + intercept
    cap = float(y[-1]) if y[-1] < (1 - margin) * on_line else 0.0
    return slope, intercept, cap


def limit_for_level(level, gain, drive, name="limit"):
    """Limit of limit * tanh(gain * drive / limit) that gives the settled level seen at drive."""
    if level <= 0 or gain * drive <= 0:
        raise MeasureError(f"{name}: level {level:.4g} V at drive {drive:.4g} V with gain {gain:.4g}")
    limit = level
    for _ in range(100):
        updated = level / np.tanh(gain * drive / limit)
        if abs(updated - limit) < 1e-12:
            return float(updated)
        limit = updated
    raise MeasureError(f"{name}: no limit level reaches {level:.4g} V")
