"""Figures computed from the waveforms and sweeps that the benches write."""


class MeasureError(Exception):
    """The input cannot give the figure: a missing or garbled file, or a curve with no answer."""
