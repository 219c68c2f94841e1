"""Synthetic PRBS7 outputs with known levels, edges and delay."""

import numpy as np

from measure.prbs import BIT_PS, PERIOD_BITS, SETTLE_BITS, prbs7

PS = 1e-12


def side(bits, high, low, delay_ps, rise_ps, fall_ps, step_ps=0.25):
    """One output with linear 0-100% edges, starting each edge at its bit boundary plus delay."""
    stop = (len(bits) + 2) * BIT_PS
    time = np.arange(0.0, stop, step_ps)
    value = np.full(time.shape, low if bits[0] == 0 else high)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start = index * BIT_PS + delay_ps
        if bits[index] == 1:
            ramp = np.clip((time - start) / rise_ps, 0, 1)
            value = np.where(time >= start, low + (high - low) * ramp, value)
        else:
            ramp = np.clip((time - start) / fall_ps, 0, 1)
            value = np.where(time >= start, high - (high - low) * ramp, value)
    return time * PS, value


def pattern():
    return prbs7(SETTLE_BITS + PERIOD_BITS + 1)


def outputs(swing=0.5, delay_ps=37.0, rise_ps=20.0, fall_ps=20.0, common=2.0,
            swing_n=None, rise_n_ps=None):
    """OUTP and OUTN; the negative side may have its own swing and rising edge."""
    bits = pattern()
    inverse = [1 - b for b in bits]
    swing_n = swing if swing_n is None else swing_n
    rise_n_ps = fall_ps if rise_n_ps is None else rise_n_ps
    time, outp = side(bits, common + swing / 2, common - swing / 2, delay_ps, rise_ps, fall_ps)
    # the negative side rises when the data falls
    _, outn = side(inverse, common + swing_n / 2, common - swing_n / 2, delay_ps, rise_n_ps,
                   rise_ps)
    return time, outp, outn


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
