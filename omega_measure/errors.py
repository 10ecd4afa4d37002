"""Exceptions of the measurement package."""


class MeasureError(ValueError):
    pass


class RawError(MeasureError):
    pass
