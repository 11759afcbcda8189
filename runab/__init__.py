"""Measurements that the RUNAB testbenches run on ngspice raw files."""


class MeasurementError(Exception):
    """A raw file or a waveform that no figure can be taken from."""
