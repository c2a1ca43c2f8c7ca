import subprocess
import sys
from pathlib import Path

import pytest

from aafmeas import MeasurementError
from aafmeas.testmode import TEST_RATIO, cutoff_from_count, estimate

ROOT = Path(__file__).resolve().parent.parent

# The answers below are worked out from this ratio outside the package: fc = count / gate * 1.9374.
HAND_RATIO = 1.9374


def command(*argv):
    result = subprocess.run([sys.executable, "-m", "aafmeas", *argv], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def test_ratio_of_the_hand_answers():
    assert TEST_RATIO == HAND_RATIO


# Known answers

@pytest.mark.parametrize("count, gate, fc", [
    # 4129 edges in 1 ms: 4.129 MHz, times 1.9374 is 7.9995246 MHz
    (4129, 1e-3, 7_999_524.6),
    # 3871 edges in 1 ms: 3.871 MHz, times 1.9374 is 7.4996754 MHz
    (3871, 1e-3, 7_499_675.4),
    # 43873 edges in 10 ms: 4.3873 MHz, times 1.9374 is 8.49995502 MHz
    (43873, 10e-3, 8_499_955.02),
    # 2065 edges in 0.5 ms: 4.130 MHz, times 1.9374 is 8.001462 MHz
    (2065, 0.5e-3, 8_001_462.0),
])
def test_known_answers(count, gate, fc):
    assert cutoff_from_count(count, gate) == pytest.approx(fc, abs=0.1)


def test_within_one_edge_of_the_band():
    # 8.0 MHz / 1.9374 = 4.12924 MHz, so a 1 ms gate sees 4129 edges
    found = estimate(4129, 1e-3, code=1)
    assert abs(found.fc - 8.0e6) < found.resolution
    assert found.resolution == pytest.approx(1937.4)
    assert found.f_osc == pytest.approx(4.129e6)


def test_factor_of_two_is_caught():
    # both edges counted, or the gate taken as half of what it was, read near 16 MHz
    fc = cutoff_from_count(4129, 1e-3)
    assert 7.9e6 < fc < 8.1e6
    assert not 15e6 < fc < 17e6
    assert not 3.9e6 < fc < 4.1e6


def test_ratio_multiplies():
    # dividing by the ratio would give 4.129 MHz / 1.9374 = 2.1312 MHz
    fc = cutoff_from_count(4129, 1e-3)
    assert fc == pytest.approx(7_999_524.6, abs=0.1)
    assert fc != pytest.approx(2_131_206.8, rel=0.01)


# Band

@pytest.mark.parametrize("code, nominal", [(0, 7.5e6), (1, 8.0e6), (2, 8.5e6), (3, 8.5e6), ("3", 8.5e6)])
def test_band_from_code(code, nominal):
    found = estimate(4129, 1e-3, code=code)
    assert found.nominal == nominal and not found.assumed


def test_given_band_is_kept():
    # an 8.0 MHz part that was set to 7.5 MHz reads 6.66% high, not 8.0 MHz
    found = estimate(4129, 1e-3, code=0)
    assert found.nominal == 7.5e6
    assert found.deviation_pct == pytest.approx(100 * (7_999_524.6 / 7.5e6 - 1), abs=1e-4)


@pytest.mark.parametrize("count, nominal", [(3871, 7.5e6), (4129, 8.0e6), (4387, 8.5e6)])
def test_nearest_band_is_assumed(count, nominal):
    found = estimate(count, 1e-3)
    assert found.nominal == nominal and found.assumed


def test_bad_band():
    for code in (4, -1, "x"):
        with pytest.raises(MeasurementError):
            estimate(4129, 1e-3, code=code)
    with pytest.raises(MeasurementError):
        estimate(4129, 1e-3, nominal=9e6)
    with pytest.raises(MeasurementError):
        estimate(4129, 1e-3, code=1, nominal=8e6)


# Garbled counts and gates

@pytest.mark.parametrize("count", ["4129.5", 4129.0, "-3", -3, "0", 0, "abc", "", "4_129", "4e3", True, None])
def test_garbled_count(count):
    with pytest.raises(MeasurementError):
        cutoff_from_count(count, 1e-3)


@pytest.mark.parametrize("gate", [0, -1e-3, "abc", float("nan"), float("inf"), None])
def test_garbled_gate(gate):
    with pytest.raises(MeasurementError):
        cutoff_from_count(4129, gate)


# The command

def test_command_with_code():
    status, out, err = command("--count", "4129", "--gate-ms", "1", "--bw", "1")
    assert status == 0, err
    assert "fc = 7.9995 MHz" in out
    assert "band = 8.0 MHz, bw 1 as given" in out
    assert "deviation = -0.01% from 8.0 MHz" in out


def test_command_assumes_the_nearest_band():
    status, out, err = command("--count", "4387", "--gate-ms", "1")
    assert status == 0, err
    # 4387 edges in 1 ms times 1.9374 is 8.4994 MHz
    assert "fc = 8.4994 MHz" in out
    assert "8.5 MHz assumed" in out


def test_command_with_nominal():
    status, out, err = command("--count", "3871", "--gate-ms", "1", "--nominal-mhz", "7.5")
    assert status == 0, err
    assert "fc = 7.4997 MHz" in out and "band = 7.5 MHz as given" in out


@pytest.mark.parametrize("argv", [
    ["--count", "4129.5", "--gate-ms", "1"],
    ["--count", "-3", "--gate-ms", "1"],
    ["--count", "0", "--gate-ms", "1"],
    ["--count", "abc", "--gate-ms", "1"],
    ["--count", "4129", "--gate-ms", "0"],
    ["--count", "4129", "--gate-ms", "-1"],
    ["--count", "4129", "--gate-ms", "1ms"],
    ["--count", "4129", "--gate-ms", "1", "--bw", "5"],
    ["--count", "4129", "--gate-ms", "1", "--nominal-mhz", "eight"],
])
def test_command_refuses_garbled_input(argv):
    status, out, err = command(*argv)
    assert status != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1 and err.startswith("python3 -m aafmeas: ")
