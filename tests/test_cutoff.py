import numpy as np
import pytest

from aafmeas import MeasurementError, attenuation, cutoff, read_wrdata
from test_wrdata import CASES

# -3 dB (not -3.01 dB) point of a sixth-order Butterworth, as a fraction of its pole radius
BUTTERWORTH_3DB = (10 ** 0.3 - 1) ** (1 / 12)


def butterworth_db(freq, fc, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (freq / fc) ** 12)


def sweep(points_per_decade=100):
    return np.logspace(5, 8, 3 * points_per_decade + 1)


@pytest.mark.parametrize("fc", [7.5e6, 8.0e6, 8.5e6, 4.25e6])
def test_butterworth(fc):
    freq = sweep()
    level = butterworth_db(freq, fc)
    found = cutoff(freq, level)
    assert found == pytest.approx(fc * BUTTERWORTH_3DB, rel=1e-3)
    expected = 10 * np.log10(1 + (2 * BUTTERWORTH_3DB) ** 12)
    assert attenuation(freq, level, 2 * found) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(36.1, abs=0.1)


def test_passband_gain_does_not_move_it():
    freq = sweep()
    for gain in (6.0, -6.0):
        level = butterworth_db(freq, 8.5e6, gain)
        assert cutoff(freq, level) == pytest.approx(8.5e6 * BUTTERWORTH_3DB, rel=1e-3)
        assert attenuation(freq, level, 17e6) == pytest.approx(-butterworth_db(17e6, 8.5e6), abs=0.05)


def test_given_reference():
    # a low-frequency droop of 1 dB, with the passband given as 0 dB
    freq = sweep()
    level = butterworth_db(freq, 8.5e6) - 1.0 * (freq < 2e5)
    assert cutoff(freq, level, reference_db=0.0) == pytest.approx(8.5e6 * BUTTERWORTH_3DB, rel=1e-3)
    # against the drooped level the response must fall to -4 dB
    assert cutoff(freq, level) == pytest.approx(8.5e6 * (10 ** 0.4 - 1) ** (1 / 12), rel=1e-3)


def test_coarse_sweep_reads_low():
    # linear interpolation on the convex skirt: about 1% low at 20 points a decade
    freq = sweep(20)
    found = cutoff(freq, butterworth_db(freq, 8.5e6))
    assert found / (8.5e6 * BUTTERWORTH_3DB) - 1 == pytest.approx(-0.010, abs=0.001)


def test_peaking_stays_relative_to_low_frequency():
    freq = sweep()
    peak = 1.0 * np.exp(-((np.log(freq / 6e6)) ** 2) / 0.02)
    level = butterworth_db(freq, 8.5e6) + peak
    assert cutoff(freq, level) == pytest.approx(8.5e6 * BUTTERWORTH_3DB, rel=1e-3)
    assert cutoff(freq, level, reference_db=level.max()) < 0.98 * 8.5e6 * BUTTERWORTH_3DB


def test_first_crossing():
    freq = sweep(100)
    for depth, below in ((4.0, True), (2.0, False)):
        dip = depth * np.exp(-((np.log(freq / 2e6)) ** 2) / 0.005)
        found = cutoff(freq, butterworth_db(freq, 8.5e6) - dip)
        assert (found < 2e6) == below


def test_order_of_the_table():
    freq = sweep()
    level = butterworth_db(freq, 8.0e6)
    assert cutoff(freq[::-1], level[::-1]) == pytest.approx(cutoff(freq, level), rel=1e-12)
    assert attenuation(freq[::-1], level[::-1], 16e6) == pytest.approx(attenuation(freq, level, 16e6), rel=1e-12)


def test_attenuation_sign():
    freq = np.array([1e6, 2e6, 4e6])
    assert attenuation(freq, np.array([0.0, -10.0, -20.0]), 2e6) == pytest.approx(10.0)
    assert attenuation(freq, np.array([0.0, 10.0, 20.0]), 2e6) == pytest.approx(-10.0)
    # halfway in log frequency
    assert attenuation(freq, np.array([0.0, -10.0, -20.0]), 2e6 * np.sqrt(2)) == pytest.approx(15.0)


def test_log_interpolation():
    freq = np.array([1e6, 10e6])
    assert cutoff(freq, np.array([0.0, -6.0])) == pytest.approx(np.sqrt(10) * 1e6)


def test_ngspice_rc():
    # first-order RC with its pole at 1.000 MHz, from tests/cases/rc.cir
    table = read_wrdata(CASES / "rc_ac_complex.txt")
    level = 20 * np.log10(np.hypot(table.column(1), table.column(2)))
    found = cutoff(table.scale, level)
    assert found == pytest.approx(1e6 * np.sqrt(10 ** 0.3 - 1), rel=2e-4)
    assert attenuation(table.scale, level, 2 * found) == pytest.approx(10 * np.log10(1 + 4 * (10 ** 0.3 - 1)), abs=0.01)
    in_db = read_wrdata(CASES / "rc_ac_db.txt")
    assert cutoff(in_db.scale, in_db.column(1)) == pytest.approx(found, rel=1e-6)


def test_never_crosses():
    freq = sweep()
    with pytest.raises(MeasurementError, match="never falls"):
        cutoff(freq, butterworth_db(freq, 200e6))


def test_starts_below_reference():
    freq = sweep()
    with pytest.raises(MeasurementError, match="starts"):
        cutoff(freq, butterworth_db(freq, 8.5e6), reference_db=10.0)


def test_attenuation_outside_table():
    freq = sweep()
    with pytest.raises(MeasurementError, match="outside the table"):
        attenuation(freq, butterworth_db(freq, 8.5e6), 200e6)


def test_repeated_frequency():
    with pytest.raises(MeasurementError, match="twice"):
        cutoff(np.array([1e6, 1e6, 2e6]), np.array([0.0, -1.0, -6.0]))
