"""Eye and edge figures from a PRBS7 transient."""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .prbs import BIT_PS, EDGE_PS

PS = 1e-12


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise MeasureError("waveform has too few points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    for signal in signals:
        signal = np.asarray(signal)
        if signal.shape != time.shape:
            raise MeasureError("a signal and its time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("waveform holds a non-finite value")
    return time


class Alignment(NamedTuple):
    """Sampling delay at the eye centre, the errors there, and the open span about it."""

    delay: float
    errors: int
    first: float
    last: float
    step: float
    bounded: bool

    def width_ps(self):
        """Span of delays with the fewest errors, each delay standing for one step, in ps."""
        if not self.bounded:
            raise MeasureError("the eye runs past the end of the delay search")
        return (self.last - self.first + self.step) / PS


def sample_time(bit, delay):
    """Sampling instant of a bit: the middle of the settled source bit, plus the delay."""
    return (bit * BIT_PS + 0.5 * (BIT_PS + EDGE_PS)) * PS + delay


def bit_samples(time, signal, count, first_bit, delay):
    return np.interp(sample_time(first_bit + np.arange(count), delay), time, signal)


def widest_run(counts):
    """First and last index of the longest run of the smallest count, the earliest on a tie."""
    fewest = min(counts)
    runs = []
    for index, count in enumerate(counts):
        if count != fewest:
            continue
        if runs and runs[-1][1] == index - 1:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    return tuple(max(runs, key=lambda run: run[1] - run[0]))


def align(time, differential, bits, first_bit, earliest_ps=-BIT_PS, latest_ps=400.0,
          step_ps=0.5):
    """Chain delay at the centre of the widest span of delays with the fewest errors.

    Bit k of the source starts its edge at k x BIT_PS. The output is sampled at the middle
    of each settled bit plus a trial delay, from earliest_ps to latest_ps at step_ps. The
    search starts a bit early because a fast chain opens its eye before the middle of the
    source bit.
    """
    time = _check(time, differential)
    expected = np.asarray(bits, dtype=int)
    if sample_time(first_bit, earliest_ps * PS) < time[0]:
        raise MeasureError("waveform starts after the measured period")
    delays, counts = [], []
    for delay in np.arange(earliest_ps, latest_ps + step_ps, step_ps) * PS:
        if sample_time(first_bit + expected.size - 1, delay) > time[-1]:
            break
        samples = bit_samples(time, differential, expected.size, first_bit, delay)
        delays.append(delay)
        counts.append(int(np.sum((samples > 0).astype(int) != expected)))
    if not delays:
        raise MeasureError("waveform ends before the measured period")

    start, stop = widest_run(counts)
    centre = 0.5 * (delays[start] + delays[stop])
    samples = bit_samples(time, differential, expected.size, first_bit, centre)
    errors = int(np.sum((samples > 0).astype(int) != expected))
    bounded = 0 < start and stop < len(delays) - 1
    return Alignment(centre, errors, delays[start], delays[stop], step_ps * PS, bounded)


def eye_height(time, differential, bits, first_bit, delay):
    """Vertical opening at the sampling delay: lowest one less highest zero."""
    time = _check(time, differential)
    expected = np.asarray(bits, dtype=int)
    if not np.any(expected == 1) or not np.any(expected == 0):
        raise MeasureError("the pattern lacks ones or zeros")
    samples = bit_samples(time, differential, expected.size, first_bit, delay)
    return float(samples[expected == 1].min() - samples[expected == 0].max())


def settled_levels(time, signal, bits, first_bit, delay, high_when=1):
    """Mean high and low level at the centre of the last bit of every run of three or more."""
    time = _check(time, signal)
    bits = list(bits)
    highs, lows = [], []
    for index in range(2, len(bits)):
        if bits[index] == bits[index - 1] == bits[index - 2]:
            if index + 1 < len(bits) and bits[index + 1] == bits[index]:
                continue
            value = float(np.interp(sample_time(first_bit + index, delay), time, signal))
            (highs if bits[index] == high_when else lows).append(value)
    if not highs or not lows:
        raise MeasureError("no settled run of three bits at each level")
    return float(np.mean(highs)), float(np.mean(lows))


def _crossing(time, signal, level, start, stop, rising):
    mask = (time >= start) & (time <= stop)
    index = np.nonzero(mask)[0]
    if index.size < 2:
        return None
    t, v = time[index], signal[index] - level
    for k in range(len(t) - 1):
        if rising and v[k] < 0 <= v[k + 1] or not rising and v[k] > 0 >= v[k + 1]:
            return t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])
    return None


def edge_times(time, signal, bits, first_bit, delay, high, low, high_when=1):
    """Mean 20-80% rise and 80-20% fall time of one output, in ps."""
    time = _check(time, signal)
    if high <= low:
        raise MeasureError("high level is not above low level")
    swing = high - low
    rises, falls = [], []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        going_high = (bits[index] == high_when)
        boundary = (first_bit + index) * BIT_PS * PS + delay
        start, stop = boundary - 0.5 * BIT_PS * PS, boundary + 1.25 * BIT_PS * PS
        lower = _crossing(time, signal, low + 0.2 * swing, start, stop, going_high)
        upper = _crossing(time, signal, low + 0.8 * swing, start, stop, going_high)
        if lower is None or upper is None:
            raise MeasureError(f"edge at bit {first_bit + index} does not cross 20% and 80%")
        (rises if going_high else falls).append(abs(upper - lower) / PS)
    if not rises or not falls:
        raise MeasureError("no rising or no falling edge in the pattern")
    return float(np.mean(rises)), float(np.mean(falls))


def zero_crossings(time, differential, start, stop):
    """Times at which the differential signal crosses zero in a window."""
    time = _check(time, differential)
    mask = (time >= start) & (time <= stop)
    t, v = time[mask], differential[mask]
    flips = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    return t[flips] + (t[flips + 1] - t[flips]) * (-v[flips]) / (v[flips + 1] - v[flips])


def jitter_pp(crossings):
    """Peak-to-peak spread of zero crossings about the bit grid, in ps."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        raise MeasureError("fewer than two zero crossings")
    period = BIT_PS * PS
    phase = np.mod(crossings, period)
    reference = phase[0]
    offset = np.mod(phase - reference + 0.5 * period, period) - 0.5 * period
    return float((offset.max() - offset.min()) / PS)


def crossing_percent(time, signal, bits, first_bit, delay, high, low, high_when=1):
    """Eye crossing level of an output as a share of its swing, in percent.

    Rising and falling transitions are averaged on a common time axis about the bit
    boundary, and the crossing is where the two averages meet. The signal is either the
    differential output or one side, whose high level comes with bits equal to high_when.
    """
    time = _check(time, signal)
    if high <= low:
        raise MeasureError("high level is not above low level")
    axis = np.linspace(-0.5, 0.5, 201) * BIT_PS * PS
    rising, falling = [], []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = (first_bit + index) * BIT_PS * PS + delay + 0.5 * EDGE_PS * PS
        trace = np.interp(boundary + axis, time, signal)
        (rising if bits[index] == high_when else falling).append(trace)
    if not rising or not falling:
        raise MeasureError("no rising or no falling edge in the pattern")
    rising = np.mean(rising, axis=0)
    difference = rising - np.mean(falling, axis=0)
    flips = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    if flips.size == 0:
        raise MeasureError("rising and falling edges never meet")
    centre = flips[np.argmin(np.abs(axis[flips]))]
    fraction = -difference[centre] / (difference[centre + 1] - difference[centre])
    level = rising[centre] + fraction * (rising[centre + 1] - rising[centre])
    return float(100.0 * (level - low) / (high - low))


def vce_max(devices):
    """Largest Vce of any device while above 10% of its own largest current.

    devices: iterable of (name, collector current, vce) arrays over one window.
    Returns (vce, name).
    """
    worst = None
    for name, current, vce in devices:
        current = np.asarray(current, dtype=float)
        vce = np.asarray(vce, dtype=float)
        if current.shape != vce.shape or current.size == 0:
            raise MeasureError(f"{name}: current and Vce differ in length")
        peak = current.max()
        if peak <= 0:
            continue
        value = float(vce[current >= 0.1 * peak].max())
        if worst is None or value > worst[0]:
            worst = (value, name)
    if worst is None:
        raise MeasureError("no conducting device")
    return worst


def vce_above(devices):
    """Largest Vce of any device while its collector current is above a limit of its own.

    devices: iterable of (name, collector current, vce, current limit). A device that never
    passes its limit gives nothing; if none does, the figure is 0 with no device named.
    """
    worst = (0.0, None)
    for name, current, vce, limit in devices:
        current = np.asarray(current, dtype=float)
        vce = np.asarray(vce, dtype=float)
        if current.shape != vce.shape or current.size == 0:
            raise MeasureError(f"{name}: current and Vce differ in length")
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vce))):
            raise MeasureError(f"{name}: a non-finite current or Vce")
        above = current > limit
        if np.any(above):
            value = float(vce[above].max())
            if worst[1] is None or value > worst[0]:
                worst = (value, name)
    return worst
