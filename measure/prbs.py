"""PRBS7 pattern and its bit timing, shared by the source and the measurement."""

BIT_PS = 40.0
EDGE_PS = 20.0
PERIOD_BITS = 127
SETTLE_BITS = 25


def prbs(order, count):
    """Bits of x^order + x^(order-1) + 1 (PRBS7 and PRBS15), from a seed of all ones."""
    mask = (1 << order) - 1
    state = mask
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def prbs7(count):
    """Bits of x^7 + x^6 + 1, starting from a seed of all ones."""
    return prbs(7, count)


def window_bits():
    """Indices of the bits in the measured PRBS7 period."""
    return range(SETTLE_BITS, SETTLE_BITS + PERIOD_BITS)
