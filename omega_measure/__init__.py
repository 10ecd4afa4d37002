"""Waveform measurements for the omega-inject-clock benches."""

from .errors import MeasureError, RawError

__all__ = ["MeasureError", "RawError"]
