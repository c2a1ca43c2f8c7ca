from pathlib import Path

import numpy as np
import pytest

from aafmeas import MeasurementError, hd3_dbc, read_wrdata

CASES = Path(__file__).parent / "cases"
F0 = 2e6


def uneven_time(stop, step, seed=1):
    # steps from 0.2 to 1.8 times the mean, as a variable-step simulator gives
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.8, size=int(1.5 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, third, second=0.0, offset=0.0, phase=0.7):
    w = 2 * np.pi * F0
    return (offset + 0.1 * np.sin(w * time) + second * 0.1 * np.sin(2 * w * time)
            + third * 0.1 * np.sin(3 * w * time + phase))


@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.02, -33.979), (0.005, -46.021), (0.1, -20.0)])
def test_known_third_harmonic(third, expected):
    time = uneven_time(3e-6, 0.5e-9)
    assert hd3_dbc(time, tone(time, third), F0, 4) == pytest.approx(expected, abs=0.05)


def test_second_harmonic_and_offset_ignored():
    time = uneven_time(3e-6, 0.5e-9, seed=2)
    value = tone(time, 0.01, second=0.05, offset=1.02)
    assert hd3_dbc(time, value, F0, 4) == pytest.approx(-40.0, abs=0.05)


def test_only_the_end_of_the_record_counts():
    # a start-up burst with a strong third harmonic before the last 4 periods
    time = uneven_time(3e-6, 0.5e-9, seed=3)
    value = np.where(time < 0.9e-6, tone(time, 0.3), tone(time, 0.01))
    assert hd3_dbc(time, value, F0, 4) == pytest.approx(-40.0, abs=0.05)
    value = np.where(time < 0.9e-6, tone(time, 0.01), tone(time, 0.3))
    assert hd3_dbc(time, value, F0, 4) == pytest.approx(-10.458, abs=0.05)


def test_ngspice_record():
    # 4.4 MHz tone with a 1% third harmonic, from tests/cases/rc.cir
    table = read_wrdata(CASES / "rc_step.txt")
    assert hd3_dbc(table.scale, table.column(2), 4.4e6, 4) == pytest.approx(-40.0, abs=0.05)


def test_record_too_short():
    time = uneven_time(1.5e-6, 0.5e-9)
    with pytest.raises(MeasurementError, match="4 periods need"):
        hd3_dbc(time, tone(time, 0.01), F0 / 2, 4)


def test_no_fundamental():
    time = uneven_time(3e-6, 0.5e-9)
    with pytest.raises(MeasurementError, match="no fundamental"):
        hd3_dbc(time, np.full(time.size, 1.0), F0, 4)


def test_periods_must_be_whole():
    time = uneven_time(3e-6, 0.5e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        hd3_dbc(time, tone(time, 0.01), F0, 2.5)


def test_time_must_rise():
    time = uneven_time(3e-6, 0.5e-9)
    with pytest.raises(MeasurementError, match="rise"):
        hd3_dbc(time[::-1], tone(time, 0.01), F0, 4)
