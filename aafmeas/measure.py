import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def _vectors(scale, value, scale_name, value_name):
    scale = np.asarray(scale, dtype=float)
    value = np.asarray(value, dtype=float)
    if scale.ndim != 1 or scale.shape != value.shape:
        raise MeasurementError(f"the {scale_name} and the {value_name} must be two vectors of one length")
    if scale.size < 2:
        raise MeasurementError(f"at least two {scale_name} are needed")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(value))):
        raise MeasurementError("the record holds a value that is not finite")
    return scale, value


def _series(time, value):
    time, value = _vectors(time, value, "times", "values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time scale must rise from sample to sample")
    return time, value


# Third harmonic

def hd3_dbc(time, value, frequency, periods, samples_per_period=256):
    """Third harmonic against the fundamental, in dBc.

    The last `periods` whole periods of the record are resampled onto a uniform
    grid, because ngspice's steps are uneven, and transformed with no window.
    """
    time, value = _series(time, value)
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("the frequency must be positive and the periods a whole number")
    periods = int(periods)
    if samples_per_period < 8:
        raise MeasurementError("at least 8 samples a period are needed for the third harmonic")

    span = periods / frequency
    begin = time[-1] - span
    if begin < time[0] - 1e-12 * span:
        raise MeasurementError(
            f"the record is {time[-1] - time[0]:.4g} s long, {periods} periods need {span:.4g} s"
        )

    count = periods * samples_per_period
    grid = begin + span * np.arange(count) / count
    uniform = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(uniform))
    fundamental = spectrum[periods]
    third = spectrum[3 * periods]
    if fundamental <= 1e-12 * max(np.max(np.abs(uniform)), 1e-300):
        raise MeasurementError("no fundamental in the record")
    if third == 0:
        raise MeasurementError("the third harmonic is exactly zero")
    return 20 * math.log10(third / fundamental)


# Settling

def settle_time(time, value, start, tolerance, final=None, absolute=False, hold=None):
    """Time from `start` until the value stays within the tolerance of its final value.

    The tolerance is a fraction of the final value, or a band in the value's own
    units when `absolute` is set. The final value is the last sample unless given.
    A value that has settled already at `start` gives zero. The value must then
    stay inside the band for at least `hold` seconds before the record ends
    (a tenth of the time after `start` unless given), or the record is taken as
    one that never settles.
    """
    time, value = _series(time, value)
    if tolerance <= 0:
        raise MeasurementError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"the start {start:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    final = value[-1] if final is None else float(final)
    band = tolerance if absolute else tolerance * abs(final)
    if band <= 0:
        raise MeasurementError("a relative tolerance needs a final value other than zero")
    if hold is None:
        hold = 0.1 * (time[-1] - start)

    # the record from start on, with a sample placed at start itself
    after = time > start
    span_time = np.concatenate(([start], time[after]))
    span_value = np.concatenate(([np.interp(start, time, value)], value[after]))
    error = np.abs(span_value - final)
    outside = np.flatnonzero(error > band)

    if outside.size == 0:
        settled = start
    elif outside[-1] == span_time.size - 1:
        raise MeasurementError(
            f"never settles: {error[-1]:.4g} from the final value at the end of the record, the band is {band:.4g}"
        )
    else:
        # band edge between the last sample outside and the next one
        last = outside[-1]
        t0, t1 = span_time[last], span_time[last + 1]
        e0, e1 = error[last], error[last + 1]
        settled = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)

    if time[-1] - settled < hold:
        raise MeasurementError(
            f"never settles: inside the band only for the last {time[-1] - settled:.4g} s, {hold:.4g} s are needed"
        )
    return settled - start


# Oscillation

@dataclass
class Oscillation:
    period: float
    amplitude: float
    mean: float
    crossings: np.ndarray

    @property
    def frequency(self):
        return 1.0 / self.period


def oscillation(time, value, window, hysteresis=0.1):
    """Period and peak amplitude over the last `window` seconds of the record.

    The period comes from the rising crossings of the window's mean, each
    interpolated between its two samples. A crossing is counted only after the
    value has been below the mean by `hysteresis` times the amplitude, so noise
    about the mean does not add crossings. The amplitude is half the peak-to-peak
    value.
    """
    time, value = _series(time, value)
    if window <= 0:
        raise MeasurementError("the window must be positive")
    begin = time[-1] - window
    if begin < time[0]:
        raise MeasurementError(f"the record is {time[-1] - time[0]:.4g} s long, shorter than the window {window:.4g} s")

    inside = time > begin
    t = np.concatenate(([begin], time[inside]))
    v = np.concatenate(([np.interp(begin, time, value)], value[inside]))

    mean = _trapezoid(v, t) / window
    amplitude = 0.5 * (np.max(v) - np.min(v))
    centred = v - mean
    threshold = hysteresis * amplitude

    crossings = []
    armed = False
    for index in range(1, t.size):
        if centred[index - 1] < -threshold:
            armed = True
        if armed and centred[index - 1] < 0 <= centred[index]:
            fraction = -centred[index - 1] / (centred[index] - centred[index - 1])
            crossings.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
            armed = False

    if len(crossings) < 2:
        raise MeasurementError(f"{len(crossings)} rising crossing(s) in the last {window:.4g} s, two are needed")
    crossings = np.array(crossings)
    period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    return Oscillation(period, amplitude, mean, crossings)


# Cut-off and stop band

def _response(freq, magnitude_db):
    freq, magnitude_db = _vectors(freq, magnitude_db, "frequencies", "magnitudes")
    if np.any(freq <= 0):
        raise MeasurementError("frequencies must be positive")
    order = np.argsort(freq, kind="stable")
    freq, magnitude_db = freq[order], magnitude_db[order]
    if np.any(np.diff(freq) == 0):
        raise MeasurementError("a frequency appears twice")
    return freq, magnitude_db


def cutoff(freq, magnitude_db, reference_db=None, drop_db=3.0):
    """Lowest frequency where the response falls `drop_db` below the passband.

    The passband is the value at the lowest frequency unless `reference_db` is
    given. The crossing is interpolated linearly in log frequency, which reads
    low on the convex skirt of a steep response: for a sixth-order Butterworth
    about 1% at 20 points a decade and 0.04% at 100, so sweep at 100 or more.
    """
    freq, magnitude_db = _response(freq, magnitude_db)
    reference = magnitude_db[0] if reference_db is None else float(reference_db)
    target = reference - drop_db
    below = np.flatnonzero(magnitude_db < target)
    if below.size == 0:
        raise MeasurementError(
            f"the response never falls {drop_db:g} dB below the passband up to {freq[-1]:.4g} Hz"
        )
    index = below[0]
    if index == 0:
        raise MeasurementError(f"the response starts {reference - magnitude_db[0]:.4g} dB below the passband")
    m0, m1 = magnitude_db[index - 1], magnitude_db[index]
    fraction = (m0 - target) / (m0 - m1)
    log_f = math.log(freq[index - 1]) + fraction * math.log(freq[index] / freq[index - 1])
    return math.exp(log_f)


def attenuation(freq, magnitude_db, at, reference_db=None):
    """Attenuation at frequency `at` relative to the passband, in dB (positive when lower)."""
    freq, magnitude_db = _response(freq, magnitude_db)
    reference = magnitude_db[0] if reference_db is None else float(reference_db)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:.4g} Hz lies outside the table ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    level = np.interp(math.log(at), np.log(freq), magnitude_db)
    return reference - float(level)
