"""Small-signal figures: bandwidth and return loss."""

import numpy as np

from . import MeasureError


def bandwidth(frequency, gain, reference_hz=100e6):
    """-3 dB frequency of a gain curve, relative to its value at reference_hz."""
    frequency = np.asarray(frequency, dtype=float).real
    magnitude = np.abs(np.asarray(gain))
    if frequency.size < 3 or magnitude.shape != frequency.shape:
        raise MeasureError("gain curve is empty or garbled")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("gain curve holds a non-finite value")
    if reference_hz < frequency[0] or reference_hz > frequency[-1]:
        raise MeasureError("reference frequency is outside the sweep")
    reference = np.interp(reference_hz, frequency, magnitude)
    if reference <= 0:
        raise MeasureError("no gain at the reference frequency")
    threshold = reference / np.sqrt(2.0)
    start = np.searchsorted(frequency, reference_hz)
    below = np.nonzero(magnitude[start:] < threshold)[0]
    if below.size == 0:
        raise MeasureError("gain never falls 3 dB within the sweep")
    k = start + below[0]
    f0, f1 = np.log(frequency[k - 1]), np.log(frequency[k])
    m0, m1 = magnitude[k - 1], magnitude[k]
    return float(np.exp(f0 + (f1 - f0) * (m0 - threshold) / (m0 - m1)))


def return_loss(frequency, reflection, stop_hz, start_hz=0.0):
    """Worst return loss in dB from start_hz (the lowest frequency unless told) to stop_hz.

    Return loss is -20 log10 |S|, so a reflection that gains (|S| above 1) reads negative.
    """
    frequency = np.asarray(frequency, dtype=float).real
    reflection = np.abs(np.asarray(reflection))
    if frequency.size < 2 or reflection.shape != frequency.shape:
        raise MeasureError("reflection curve is empty or garbled")
    tolerance = 1e-9
    mask = (frequency >= start_hz * (1 - tolerance)) & (frequency <= stop_hz * (1 + tolerance))
    if not np.any(mask):
        raise MeasureError(f"no point from {start_hz:.4g} to {stop_hz:.4g} Hz")
    worst = reflection[mask].max()
    if not np.isfinite(worst):
        raise MeasureError("reflection is non-finite")
    return float(-20.0 * np.log10(max(worst, 1e-12)))


def check_band(frequency, start_hz, stop_hz, step=1.1):
    """Refuse a sweep that stops more than one step short of either end of a band."""
    frequency = np.asarray(frequency, dtype=float).real
    if frequency.size == 0 or frequency.min() > start_hz * step or frequency.max() * step < stop_hz:
        raise MeasureError(f"the sweep does not cover {start_hz:.4g} to {stop_hz:.4g} Hz")


def decibels(values):
    """20 log10 of a magnitude, floored at -240 dB."""
    return 20.0 * np.log10(np.maximum(np.abs(np.asarray(values)), 1e-12))
