"""Waveform measurements for the txclk benches"""


class MeasureError(ValueError):
    """A measurement that cannot give a trustworthy figure from its input."""
