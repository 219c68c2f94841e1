"""Synthetic PRBS7 outputs with known levels, edges and delay."""

import numpy as np

from measure.prbs import BIT_PS, PERIOD_BITS, SETTLE_BITS, prbs7

PS = 1e-12


def trace(values, delay_ps, rise_ps, fall_ps, late_rise_ps=0.0, step_ps=0.25):
    """A waveform through one value a bit, with a linear edge wherever the value changes.

    Each edge starts at its bit boundary plus delay_ps, and a rising one late_rise_ps later.
    """
    stop = (len(values) + 2) * BIT_PS
    time = np.arange(0.0, stop, step_ps)
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if after == before:
            continue
        rising = after > before
        start = index * BIT_PS + delay_ps + (late_rise_ps if rising else 0.0)
        assert start >= points[-1][0], "edges overlap"
        points += [(start, before), (start + (rise_ps if rising else fall_ps), after)]
    points.append((stop, values[-1]))
    knots, levels = zip(*points)
    return time * PS, np.interp(time, knots, levels)


def side(bits, high, low, delay_ps, rise_ps, fall_ps, late_rise_ps=0.0):
    """One output with linear 0-100% edges, starting each edge at its bit boundary plus delay."""
    return trace([high if bit else low for bit in bits], delay_ps, rise_ps, fall_ps,
                 late_rise_ps)


def pattern():
    return prbs7(SETTLE_BITS + PERIOD_BITS + 1)


def outputs(swing=0.5, delay_ps=37.0, rise_ps=20.0, fall_ps=20.0, common=2.0,
            swing_n=None, rise_n_ps=None, late_p_ps=0.0, late_n_ps=0.0):
    """OUTP and OUTN; the negative side may have its own swing and rising edge, and each
    side's rising edges may start late."""
    bits = pattern()
    inverse = [1 - b for b in bits]
    swing_n = swing if swing_n is None else swing_n
    rise_n_ps = fall_ps if rise_n_ps is None else rise_n_ps
    time, outp = side(bits, common + swing / 2, common - swing / 2, delay_ps, rise_ps, fall_ps,
                      late_p_ps)
    # the negative side rises when the data falls
    _, outn = side(inverse, common + swing_n / 2, common - swing_n / 2, delay_ps, rise_n_ps,
                   rise_ps, late_n_ps)
    return time, outp, outn


def first_bits_short(swing=1.0, first=0.6, delay_ps=37.0, edge_ps=20.0, common=2.0):
    """OUTP and OUTN whose differential reaches only first x swing in the first bit of each
    run and the full swing after it, with linear edges."""
    bits = pattern()
    values = []
    for index, bit in enumerate(bits):
        level = 0.5 * swing * (first if index == 0 or bits[index - 1] != bit else 1.0)
        values.append(level if bit else -level)
    time, differential = trace(values, delay_ps, edge_ps, edge_ps)
    return time, common + differential / 2, common - differential / 2


def write_raw(path, names, columns, complex_values=False):
    """A binary ngspice raw file of the given vectors."""
    points = len(columns[0])
    kind = "complex" if complex_values else "real"
    lines = [f"Title: test", "Date: none", f"Plotname: test", f"Flags: {kind}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\tvoltage")
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode()
    if complex_values:
        table = np.zeros((points, 2 * len(names)))
        for index, column in enumerate(columns):
            table[:, 2 * index] = np.real(column)
            table[:, 2 * index + 1] = np.imag(column)
    else:
        table = np.column_stack(columns)
    path.write_bytes(header + table.astype("<f8").tobytes())
