import numpy as np
import pytest

from aafmeas import MeasurementError, oscillation, read_wrdata
from test_hd3 import uneven_time
from test_wrdata import CASES

F0 = 4.4e6


def test_sine_period_amplitude_and_mean():
    time = uneven_time(3e-6, 1e-9)
    value = 1.0 + 0.15 * np.sin(2 * np.pi * F0 * time)
    found = oscillation(time, value, 1e-6)
    assert found.period == pytest.approx(1 / F0, rel=1e-4)
    assert found.frequency == pytest.approx(F0, rel=1e-4)
    assert found.amplitude == pytest.approx(0.15, rel=2e-3)
    assert found.mean == pytest.approx(1.0, abs=2e-3)


def test_rising_crossings():
    # rising crossings of sin are at whole periods, falling ones half a period later
    time = uneven_time(3e-6, 1e-9, seed=4)
    found = oscillation(time, np.sin(2 * np.pi * F0 * time), 1e-6)
    phase = (found.crossings * F0) % 1
    assert np.all(np.minimum(phase, 1 - phase) < 2e-3)
    assert found.crossings[0] > 2e-6 and found.crossings[-1] <= 3e-6


def test_only_the_window_counts():
    time = uneven_time(3e-6, 1e-9, seed=5)
    for early, late in ((4.0e6, F0), (F0, 4.0e6)):
        phase = np.where(time < 1.8e-6, early * time, early * 1.8e-6 + late * (time - 1.8e-6))
        found = oscillation(time, np.sin(2 * np.pi * phase), 1e-6)
        assert found.frequency == pytest.approx(late, rel=1e-4)


def test_amplitude_is_half_peak_to_peak():
    # unequal peaks in both orders
    time = uneven_time(3e-6, 0.5e-9, seed=6)
    base = np.sin(2 * np.pi * F0 * time)
    for value in (np.where(base > 0, 0.3 * base, 0.1 * base), np.where(base > 0, 0.1 * base, 0.3 * base)):
        assert oscillation(time, value, 1e-6).amplitude == pytest.approx(0.2, rel=2e-3)


def test_largest_swing_in_the_window():
    # growing and shrinking, with the change inside the window
    time = uneven_time(3e-6, 0.5e-9, seed=7)
    base = np.sin(2 * np.pi * F0 * time)
    for value in (np.where(time < 2.5e-6, 0.1, 0.2) * base, np.where(time < 2.5e-6, 0.2, 0.1) * base):
        assert oscillation(time, value, 1e-6).amplitude == pytest.approx(0.2, rel=2e-3)


def test_noise_adds_no_crossings():
    rng = np.random.default_rng(8)
    time = uneven_time(3e-6, 1e-9, seed=8)
    value = 0.1 * np.sin(2 * np.pi * F0 * time) + 0.003 * rng.standard_normal(time.size)
    found = oscillation(time, value, 1e-6)
    assert found.crossings.size == 5
    assert found.frequency == pytest.approx(F0, rel=2e-3)


def test_ngspice_record():
    table = read_wrdata(CASES / "rc_step.txt")
    found = oscillation(table.scale, table.column(2), 1e-6)
    assert found.frequency == pytest.approx(F0, rel=1e-5)
    # 0.2 V peak less the 1% third harmonic in antiphase at the peak
    assert found.amplitude == pytest.approx(0.198, rel=1e-3)


def test_one_crossing_is_not_enough():
    time = uneven_time(3e-6, 1e-9)
    with pytest.raises(MeasurementError, match="two are needed"):
        oscillation(time, np.sin(2 * np.pi * F0 * time), 0.2e-6)


def test_flat_record():
    time = uneven_time(3e-6, 1e-9)
    with pytest.raises(MeasurementError, match="0 rising"):
        oscillation(time, np.full(time.size, 1.0), 1e-6)


def test_window_longer_than_record():
    time = uneven_time(3e-6, 1e-9)
    with pytest.raises(MeasurementError, match="shorter than the window"):
        oscillation(time, np.sin(2 * np.pi * F0 * time), 4e-6)
