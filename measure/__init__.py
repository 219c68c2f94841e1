"""Eye, edge and stress measurements for the LEIRA-DRIVE benches."""


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""
