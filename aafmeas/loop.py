from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .wrdata import read_wrdata


def loop_gain(driver_voltage, load_voltage, source_current, injected=1.0):
    """Loop gain at a break, from Middlebrook's double injection.

    The loop is broken by a series voltage source whose positive node is the
    load side. In the voltage run that source injects, and the driver and load
    voltages are its two nodes. In the current run the source is at zero and a
    current `injected` enters the driver's side of the break. `source_current`
    is the series source's branch current in that run as ngspice gives it, from
    the load side through the source to the driver, so the load takes
    -source_current and the driver the rest.

    With Tv = -v(driver)/v(load) and Ti = i(driver)/i(load) the loop gain is
    (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either
    side of the break (Middlebrook, "Measurement of loop gain in feedback
    systems", 1975; Tian et al., "Striving for small-signal stability", 2001).
    """
    driver_voltage, load_voltage, source_current = (
        np.asarray(value, dtype=complex) for value in (driver_voltage, load_voltage, source_current)
    )
    if not (driver_voltage.shape == load_voltage.shape == source_current.shape) or driver_voltage.ndim != 1:
        raise MeasurementError("the three responses must be vectors of one length")
    for value in (driver_voltage, load_voltage, source_current):
        if not np.all(np.isfinite(value)):
            raise MeasurementError("a response holds a value that is not finite")
    if np.any(load_voltage == 0) or np.any(source_current == 0):
        raise MeasurementError("the load voltage or the load current is zero at some frequency")

    load_current = -source_current
    voltage_ratio = -driver_voltage / load_voltage
    current_ratio = (injected - load_current) / load_current
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("the two injections give no loop gain at some frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_injection_runs(voltage_path, current_path):
    """Frequencies and loop gain from the two wrdata files of a double injection.

    Both are written with wr_singlescale over one sweep: the voltage run holds
    the driver's and the load's node voltages, the current run the series
    source's branch current, each complex, and a unit current was injected.
    """
    voltage = read_wrdata(voltage_path, columns=5)
    current = read_wrdata(current_path, columns=3)
    freq = voltage.scale
    if not np.array_equal(freq, current.scale):
        raise MeasurementError("the two injection runs were swept at different frequencies")
    driver = voltage.column(1) + 1j * voltage.column(2)
    load = voltage.column(3) + 1j * voltage.column(4)
    return freq, loop_gain(driver, load, current.column(1) + 1j * current.column(2))


@dataclass
class Margins:
    unity_hz: float
    phase_margin_deg: float
    dc_gain_db: float
    gain_margin_db: float | None
    phase_crossover_hz: float | None


def _crossings(axis, value, level):
    """Indices i where value passes `level` between samples i and i + 1, and the fraction."""
    above = value >= level
    found = np.flatnonzero(above[:-1] != above[1:])
    fractions = (level - value[found]) / (value[found + 1] - value[found])
    return found, fractions


def margins(freq, loop):
    """Phase and gain margin of a loop gain swept in frequency.

    The loop must be negative feedback at the lowest frequency: a gain above
    unity with a phase within 90 degrees of zero. The phase is unwrapped from
    there. The phase margin is the smallest of 180 degrees plus the phase over
    every unity-gain crossing, and the gain margin the smallest of the gain
    below unity over every crossing of -180 degrees (None where the phase never
    gets there). Both are interpolated linearly in log frequency. The gain
    reported as DC is the one at the lowest frequency swept.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape:
        raise MeasurementError("the frequencies and the loop gain must be two vectors of one length")
    if freq.size < 2:
        raise MeasurementError("at least two frequencies are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise MeasurementError("the record holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("the frequencies must be positive and rise from point to point")
    if np.any(loop == 0):
        raise MeasurementError("the loop gain is zero at some frequency")

    log_freq = np.log10(freq)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if gain_db[0] <= 0:
        raise MeasurementError(f"the loop gain at {freq[0]:.4g} Hz is {gain_db[0]:.3g} dB, not above unity")
    if abs(phase[0]) >= 90:
        raise MeasurementError(
            f"the loop's phase at {freq[0]:.4g} Hz is {phase[0]:.1f} deg: positive feedback, or a sign swapped"
        )

    found, fractions = _crossings(log_freq, gain_db, 0.0)
    if found.size == 0:
        raise MeasurementError(f"the loop gain never reaches unity up to {freq[-1]:.4g} Hz")
    phases = phase[found] + fractions * (phase[found + 1] - phase[found])
    worst = int(np.argmin(phases))
    unity = 10 ** (log_freq[found[worst]] + fractions[worst] * (log_freq[found[worst] + 1] - log_freq[found[worst]]))

    gain_margin = crossover = None
    found, fractions = _crossings(log_freq, phase, -180.0)
    if found.size:
        gains = gain_db[found] + fractions * (gain_db[found + 1] - gain_db[found])
        worst_gain = int(np.argmax(gains))
        gain_margin = -float(gains[worst_gain])
        index = found[worst_gain]
        crossover = float(10 ** (log_freq[index] + fractions[worst_gain] * (log_freq[index + 1] - log_freq[index])))

    return Margins(float(unity), float(180 + phases[worst]), float(gain_db[0]), gain_margin, crossover)
