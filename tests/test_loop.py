import cmath
import math

import numpy as np
import pytest

from aafmeas import MeasurementError, WrdataError, loop_gain, margins, read_injection_runs, read_wrdata
from test_wrdata import CASES

# the loop of tests/cases/loop.cir
GM, R1, C1 = 1e-3, 1e6, 15.915e-12
RS, RL, CL = 10e3, 100e3, 2e-12


def case_loop(freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = GM * R1 / (1 + s * R1 * C1)
    load = RL / (1 + s * RL * CL)
    return gain * load / (RS + load)


def case_margin():
    """Phase margin of the case's loop, from its unity-gain frequency found by bisection."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(case_loop([middle])[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(case_loop([low])[0]))


def injections(loop, driver_impedance, load_impedance):
    """What the two runs read on a driver of open gain A and output impedance Zs into Zl.

    T = A Zl / (Zs + Zl). The voltage run gives v(driver) = -(A + Zs/Zl) v(load). With a
    unit current into the break, v/Zl + (1 + A) v/Zs = 1, and ngspice's branch current of
    the series source is -v/Zl.
    """
    ratio = driver_impedance / load_impedance
    gain = loop * (1 + ratio)
    load_voltage = np.ones_like(gain)
    driver_voltage = -(gain + ratio) * load_voltage
    # node v with a unit current in: v/Zl + (v + A v)/Zs = 1
    node = 1 / (1 / load_impedance + (1 + gain) / driver_impedance)
    source_current = -node / load_impedance
    return driver_voltage, load_voltage, source_current


def sweep(points_per_decade=40):
    return np.logspace(3, 9, 6 * points_per_decade + 1)


# Known loops

def test_ngspice_case():
    unity, margin = case_margin()
    freq, loop = read_injection_runs(CASES / "loop_voltage.txt", CASES / "loop_current.txt")
    # eight digits in the files leave 5e-5 at 1 GHz, where the loop gain is 1e-4
    assert np.allclose(loop, case_loop(freq), rtol=1e-4, atol=0)
    assert np.allclose(loop[freq <= 1e8], case_loop(freq[freq <= 1e8]), rtol=1e-6, atol=0)
    found = margins(freq, loop)
    assert found.unity_hz == pytest.approx(unity, rel=1e-4)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.01)
    assert 45 < margin < 60
    # taken at the lowest frequency, 1 kHz, a tenth of the first pole
    assert found.dc_gain_db == pytest.approx(20 * math.log10(abs(case_loop([1e3])[0])), abs=1e-4)


def test_voltage_injection_alone_reads_high():
    # the case's driver impedance is a tenth of the load's at DC and close to it near unity gain
    freq, loop = read_injection_runs(CASES / "loop_voltage.txt", CASES / "loop_current.txt")
    voltage = read_wrdata(CASES / "loop_voltage.txt")
    alone = -(voltage.column(1) + 1j * voltage.column(2)) / (voltage.column(3) + 1j * voltage.column(4))
    assert margins(freq, alone).phase_margin_deg > margins(freq, loop).phase_margin_deg + 10


@pytest.mark.parametrize("ratio", [0.01, 0.1, 1.0, 10.0])
def test_any_impedance_ratio(ratio):
    freq = sweep()
    loop = 1e4 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 20e6))
    load = np.full(freq.shape, 1e4, dtype=complex)
    driver_voltage, load_voltage, source_current = injections(loop, ratio * load, load)
    assert np.allclose(loop_gain(driver_voltage, load_voltage, source_current), loop, rtol=1e-9)


def test_two_pole_margin():
    # unity at 10 MHz from a 1 kHz pole, second pole at 10 MHz: 45 deg and a little
    freq = sweep(200)
    loop = 1e4 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 10e6))
    found = margins(freq, loop)
    exact = 1e7 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert found.unity_hz == pytest.approx(exact, rel=1e-3)
    assert found.phase_margin_deg == pytest.approx(180 - 90 - math.degrees(math.atan(exact / 1e7)), abs=0.05)
    assert found.gain_margin_db is None


def test_three_pole_gain_margin():
    # three equal poles: -180 deg where f = sqrt(3) p, with 1/8 of the DC gain left
    freq = sweep(200)
    loop = 4 / (1 + 1j * freq / 1e6) ** 3
    found = margins(freq, loop)
    assert found.phase_crossover_hz == pytest.approx(math.sqrt(3) * 1e6, rel=1e-3)
    assert found.gain_margin_db == pytest.approx(-20 * math.log10(4 / 8), abs=0.01)


def test_sign_of_phase():
    # a phase lead would read as a margin above 90 deg: one pole and a zero
    freq = sweep(200)
    lagging = 1e4 / (1 + 1j * freq / 1e3)
    assert margins(freq, lagging).phase_margin_deg == pytest.approx(90, abs=0.05)
    assert margins(freq, lagging * (1 + 1j * freq / 3e7)).phase_margin_deg == pytest.approx(109.5, abs=0.1)


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_of_two_crossings(first_worse):
    # gain falls through unity, rises above it and falls again; the phase at each crossing set apart
    freq = sweep(400)
    magnitude = np.interp(np.log10(freq), [3, 5, 6, 7, 9], [1, -0.5, 0.5, -1, -3])
    phase = np.where(freq < 3e5, -150.0, -100.0) if first_worse else np.where(freq < 3e5, -100.0, -150.0)
    loop = 10 ** magnitude * np.exp(1j * np.radians(phase))
    loop[:20] = 10 ** magnitude[:20]
    found = margins(freq, loop)
    assert found.phase_margin_deg == pytest.approx(30, abs=1e-6)
    assert (found.unity_hz < 3e5) == first_worse


# Inputs that must fail

def test_positive_feedback():
    freq = sweep()
    loop = -1e4 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 20e6))
    with pytest.raises(MeasurementError, match="positive feedback"):
        margins(freq, loop)


def test_never_reaches_unity():
    freq = sweep()
    with pytest.raises(MeasurementError, match="never reaches unity"):
        margins(freq, 1e8 / (1 + 1j * freq / 1e3))


def test_below_unity_from_the_start():
    freq = sweep()
    with pytest.raises(MeasurementError, match="not above unity"):
        margins(freq, 0.5 / (1 + 1j * freq / 1e3))


def test_garbled_sweeps():
    freq = sweep()
    loop = 1e4 / (1 + 1j * freq / 1e3)
    with pytest.raises(MeasurementError, match="not finite"):
        margins(freq, np.where(freq > 1e6, np.nan, loop))
    with pytest.raises(MeasurementError, match="rise"):
        margins(freq[::-1], loop)
    with pytest.raises(MeasurementError, match="one length"):
        margins(freq[:-1], loop)
    with pytest.raises(MeasurementError, match="one length"):
        loop_gain(loop, loop[:-1], loop)


def test_missing_current_run(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read_injection_runs(CASES / "loop_voltage.txt", tmp_path / "loop_current.txt")


def test_runs_swept_apart(tmp_path):
    lines = (CASES / "loop_current.txt").read_text().splitlines()
    (tmp_path / "current.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="different frequencies"):
        read_injection_runs(CASES / "loop_voltage.txt", tmp_path / "current.txt")


def test_voltage_run_of_one_node(tmp_path):
    (tmp_path / "voltage.txt").write_text(
        "\n".join(" ".join(line.split()[:3]) for line in (CASES / "loop_voltage.txt").read_text().splitlines()) + "\n"
    )
    with pytest.raises(WrdataError, match="columns"):
        read_injection_runs(tmp_path / "voltage.txt", CASES / "loop_current.txt")
