"""Measurements on ngspice results for the filter's benches."""

from .errors import MeasurementError, WrdataError
from .wrdata import Table, read_wrdata
from .measure import Oscillation, attenuation, cutoff, hd3_dbc, oscillation, settle_time

__all__ = [
    "MeasurementError",
    "WrdataError",
    "Table",
    "read_wrdata",
    "Oscillation",
    "attenuation",
    "cutoff",
    "hd3_dbc",
    "oscillation",
    "settle_time",
]
