from pathlib import Path

import numpy as np
import pytest

from aafmeas import MeasurementError, WrdataError, read_wrdata

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# Files from ngspice

def test_reads_singlescale_with_names():
    table = read_wrdata(CASES / "rc_step.txt")
    assert table.names == ["time", "v(step)", "v(tone)"]
    assert table.data.shape[1] == 3
    assert table.scale[0] == 0.0
    assert table.scale[-1] == pytest.approx(3e-6)
    assert np.all(np.diff(table.scale) > 0)


def test_reads_complex_columns():
    table = read_wrdata(CASES / "rc_ac_complex.txt")
    assert table.names == []
    assert table.data.shape == (161, 3)
    # first row: 10 kHz, a hundredth of the pole, so real part near 1 and imaginary part near -0.01
    assert table.scale[0] == pytest.approx(1e4)
    assert table.column(1)[0] == pytest.approx(1.0, abs=2e-4)
    assert table.column(2)[0] == pytest.approx(-0.01, rel=1e-3)


def test_reads_pairs_of_scale_and_value():
    table = read_wrdata(CASES / "rc_ac_db.txt")
    assert table.data.shape[1] == 4
    assert np.array_equal(table.column(0), table.column(2))


def test_column_out_of_range(tmp_path):
    table = read_wrdata(write(tmp_path / "two.txt", "0 1\n1 2\n"))
    with pytest.raises(WrdataError, match="column 2"):
        table.column(2)


# Faults

def test_missing_file_names_the_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(WrdataError, match="absent.txt: no such file"):
        read_wrdata(path)


def test_empty_file(tmp_path):
    path = write(tmp_path / "empty.txt", "")
    with pytest.raises(WrdataError, match="empty.txt: no data"):
        read_wrdata(path)


def test_names_without_data(tmp_path):
    path = write(tmp_path / "names.txt", " time v(out)\n")
    with pytest.raises(WrdataError, match="no data"):
        read_wrdata(path)


def test_garbled_line_gives_its_number(tmp_path):
    path = write(tmp_path / "garbled.txt", "0 1\n1e-9 2\n2e-9 3.0x\n3e-9 4\n")
    with pytest.raises(WrdataError, match=r"garbled.txt, line 3: not a finite number: '3.0x'"):
        read_wrdata(path)


def test_nan_is_refused(tmp_path):
    path = write(tmp_path / "nan.txt", "0 1\n1 nan\n")
    with pytest.raises(WrdataError, match="line 2"):
        read_wrdata(path)


def test_short_line(tmp_path):
    path = write(tmp_path / "short.txt", "0 1 2\n1 2 3\n2 3\n")
    with pytest.raises(WrdataError, match="line 3: 2 columns where 3 are expected"):
        read_wrdata(path)


def test_cut_off_last_line(tmp_path):
    # a run stopped while writing leaves half a line
    text = (CASES / "rc_step.txt").read_text()
    path = write(tmp_path / "cut.txt", text[: len(text) - 30])
    with pytest.raises(WrdataError, match="line 1520: 2 columns"):
        read_wrdata(path)


def test_expected_columns(tmp_path):
    path = write(tmp_path / "four.txt", "0 1 0 2\n1 1 1 2\n")
    assert read_wrdata(path, columns=4).data.shape == (2, 4)
    with pytest.raises(WrdataError, match="line 1: 4 columns where 3 are expected"):
        read_wrdata(path, columns=3)


def test_scale_alone(tmp_path):
    path = write(tmp_path / "scale.txt", "0\n1\n")
    with pytest.raises(WrdataError, match="value column"):
        read_wrdata(path)


def test_errors_are_measurement_errors(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")
