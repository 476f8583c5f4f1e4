"""Measurements that the driver28 benches apply to ngspice results."""


class MeasureError(ValueError):
    """Raised for missing, empty, non-finite or garbled input."""
