import numpy as np
import pytest

from aafmeas import MeasurementError, read_wrdata, settle_time
from test_wrdata import CASES

TAU = 100e-9


def grid(stop, step=0.5e-9):
    return np.arange(0.0, stop + step / 2, step)


def step_response(time, start, tau=TAU, final=1.0):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


@pytest.mark.parametrize("tolerance, expected", [(0.01, np.log(100) * TAU), (0.005, np.log(200) * TAU), (0.02, np.log(50) * TAU)])
def test_exponential_from_its_start(tolerance, expected):
    time = grid(3e-6)
    value = step_response(time, 1e-6)
    assert settle_time(time, value, 1e-6, tolerance) == pytest.approx(expected, abs=0.2e-9)


def test_counted_from_start_not_from_zero():
    time = grid(3e-6)
    value = step_response(time, 1e-6)
    assert settle_time(time, value, 0.5e-6, 0.01) == pytest.approx(0.5e-6 + np.log(100) * TAU, abs=0.2e-9)


def test_falling_value():
    time = grid(3e-6)
    value = 2.0 - step_response(time, 1e-6)
    # settles towards 1.0, so the band is 10 mV and the error starts at 1.0
    assert settle_time(time, value, 1e-6, 0.01) == pytest.approx(np.log(100) * TAU, abs=0.2e-9)


def test_absolute_band():
    # common-mode step of 100 mV, within 1 mV after tau ln 100
    time = grid(2e-6)
    value = 1.0 + 0.1 * np.exp(-np.maximum(time - 0.5e-6, 0) / TAU)
    value[time < 0.5e-6] = 1.1
    assert settle_time(time, value, 0.5e-6, 1e-3, absolute=True) == pytest.approx(np.log(100) * TAU, abs=0.2e-9)


def test_rail_settled_before_the_ramp_ends():
    # supply ramps from 0 to 3.3 V in 10 us from t0 = 1 us, and the rail follows it 0.3 V below
    # until its own loop takes over at 2.1 V. It is inside 1% (2.079 V) at 7.209 us into the ramp,
    # which is 2.79 us before the ramp ends.
    t0 = 1e-6
    time = grid(30e-6, 5e-9)
    supply = np.clip((time - t0) / 10e-6, 0, 1) * 3.3
    loop = 2.1 * (1 - np.exp(-np.maximum(time - t0, 0) / 1e-6))
    rail = np.maximum(np.minimum(supply - 0.3, loop), 0)
    found = settle_time(time, rail, t0, 0.01)
    assert found == pytest.approx((2.079 + 0.3) / 3.3 * 10e-6, abs=5e-9)
    assert 0 < found < 10e-6


def test_settled_already_at_start():
    time = grid(2e-6)
    value = np.full(time.size, 2.1)
    assert settle_time(time, value, 1e-6, 0.01) == 0.0


def test_last_excursion_counts():
    # inside the band early, then a glitch out of it, then back in: the glitch decides
    time = grid(4e-6)
    value = step_response(time, 0.0)
    for sign in (1, -1):
        glitch = value + sign * 0.05 * ((time > 2e-6) & (time < 2.1e-6))
        assert settle_time(time, glitch, 0.0, 0.01) == pytest.approx(2.1e-6, abs=1e-9)


def test_ringing_takes_the_last_exit():
    time = grid(4e-6, 0.25e-9)
    w = 2 * np.pi * 10e6
    value = 1 - np.exp(-time / 300e-9) * np.cos(w * time)
    found = settle_time(time, value, 0.0, 0.01)
    error = np.abs(value - value[-1])
    assert error[time > found + 1e-9].max() <= 0.01 * value[-1]
    assert error[(time > found - 50e-9) & (time < found)].max() > 0.01 * value[-1]


def test_still_rising_never_settles():
    time = grid(3e-6)
    value = time / 3e-6
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(time, value, 0.0, 0.01)


def test_away_from_given_final_never_settles():
    time = grid(3e-6)
    value = step_response(time, 1e-6)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(time, value, 1e-6, 0.01, final=1.2)


def test_oscillating_rail_never_settles():
    time = grid(3e-6)
    value = 2.1 + 0.1 * np.sin(2 * np.pi * 5e6 * time)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(time, value, 0.0, 0.01, final=2.1)


def test_start_outside_record():
    time = grid(3e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle_time(time, step_response(time, 1e-6), 5e-6, 0.01)


def test_relative_band_about_zero():
    time = grid(3e-6)
    with pytest.raises(MeasurementError, match="other than zero"):
        settle_time(time, np.zeros(time.size), 0.0, 0.01)


def test_ngspice_record():
    # 1 V step through 1 kOhm into 100 pF at 1 us, from tests/cases/rc.cir
    table = read_wrdata(CASES / "rc_step.txt")
    assert settle_time(table.scale, table.column(1), 1e-6, 0.01) == pytest.approx(0.5e-9 + np.log(100) * TAU, abs=1e-9)
