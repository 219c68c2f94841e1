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


def return_loss(frequency, reflection, stop_hz):
    """Worst return loss in dB from the lowest frequency up to stop_hz."""
    frequency = np.asarray(frequency, dtype=float).real
    reflection = np.abs(np.asarray(reflection))
    if frequency.size < 2 or reflection.shape != frequency.shape:
        raise MeasureError("reflection curve is empty or garbled")
    mask = frequency <= stop_hz * (1 + 1e-9)
    if frequency[0] > stop_hz or not np.any(mask):
        raise MeasureError("no point below the stop frequency")
    worst = reflection[mask].max()
    if not np.isfinite(worst):
        raise MeasureError("reflection is non-finite")
    return float(-20.0 * np.log10(max(worst, 1e-12)))
