"""Measurements on ngspice results for the filter's benches."""

from .errors import MeasurementError, WrdataError
from .wrdata import Table, read_wrdata
from .measure import Oscillation, attenuation, cutoff, hd3_dbc, oscillation, settle_time
from .loop import Margins, loop_gain, margins, read_injection_runs

__all__ = [
    "MeasurementError",
    "WrdataError",
    "Table",
    "read_wrdata",
    "Oscillation",
    "Margins",
    "attenuation",
    "cutoff",
    "hd3_dbc",
    "loop_gain",
    "margins",
    "read_injection_runs",
    "oscillation",
    "settle_time",
]
