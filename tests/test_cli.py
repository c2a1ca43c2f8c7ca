import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aafmeas.cli import main
from test_wrdata import CASES

ROOT = Path(__file__).resolve().parent.parent


def run(*argv):
    stream = io.StringIO()
    status = main(list(argv), stream=stream)
    return status, stream.getvalue().splitlines()


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


def write_table(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


# Figures

def test_hd3():
    status, lines = run("--dir", str(CASES), "hd3", "--file", "rc_step.txt", "--column", "2",
                        "--frequency", "4.4e6", "--periods", "4")
    assert status == 0
    assert figures(lines)["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_settle_in_the_unit_of_its_name():
    for name, scale in (("step_settle_ns", 1e-9), ("step_settle_us", 1e-6)):
        status, lines = run("--dir", str(CASES), "settle", "--file", "rc_step.txt", "--name", name,
                            "--start", "1e-6", "--tolerance", "0.01")
        assert status == 0
        assert figures(lines)[name] == pytest.approx((0.5e-9 + np.log(100) * 100e-9) / scale, rel=3e-3)


def test_settle_absolute(tmp_path):
    time = np.linspace(0, 2e-6, 4001)
    value = 1.0 + 0.1 * np.exp(-time / 100e-9)
    write_table(tmp_path / "cm.txt", time, value)
    status, lines = run("--dir", str(tmp_path), "settle", "--file", "cm.txt", "--name", "cm_settle_ns",
                        "--tolerance", "1e-3", "--absolute")
    assert status == 0
    assert figures(lines)["cm_settle_ns"] == pytest.approx(100 * np.log(100), abs=0.5)


def test_osc():
    status, lines = run("--dir", str(CASES), "osc", "--file", "rc_step.txt", "--column", "2", "--window", "1e-6",
                        "--amplitude-name", "osc_amp_mv", "--frequency-name", "osc_freq_mhz",
                        "--period-name", "osc_period_ns")
    assert status == 0
    found = figures(lines)
    assert found["osc_amp_mv"] == pytest.approx(198.0, rel=1e-3)
    assert found["osc_freq_mhz"] == pytest.approx(4.4, rel=1e-5)
    assert found["osc_period_ns"] == pytest.approx(1e3 / 4.4, rel=1e-5)


def test_cutoff_error_and_attenuation(tmp_path):
    freq = np.logspace(5, 8, 301)
    level = -10 * np.log10(1 + (freq / 8.0e6) ** 12)
    write_table(tmp_path / "ac.txt", freq, level)
    status, lines = run("--dir", str(tmp_path), "cutoff", "--file", "ac.txt", "--name", "fc_err_8p0_pct",
                        "--nominal", "8.5e6", "--atten-name", "atten_2fc_8p0_db")
    assert status == 0
    found = figures(lines)
    # -3 dB point of a Butterworth with its pole at 8.0 MHz, against 8.5 MHz
    assert found["fc_err_8p0_pct"] == pytest.approx(100 * (8.0 * 0.999604 / 8.5 - 1), abs=0.05)
    assert found["atten_2fc_8p0_db"] == pytest.approx(36.1, abs=0.1)


def test_cutoff_complex_columns():
    status, lines = run("--dir", str(CASES), "cutoff", "--file", "rc_ac_complex.txt", "--form", "complex",
                        "--name", "fc_khz")
    assert status == 0
    assert figures(lines)["fc_khz"] == pytest.approx(1e3 * np.sqrt(10 ** 0.3 - 1), rel=2e-4)


def test_signoff_dir(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status, lines = run("cutoff", "--file", "rc_ac_db.txt", "--name", "fc_mhz")
    assert status == 0
    assert figures(lines)["fc_mhz"] == pytest.approx(np.sqrt(10 ** 0.3 - 1), rel=2e-4)


# Failures print a value that fails the limit, and why

@pytest.mark.parametrize("argv, name, value", [
    (["hd3", "--frequency", "2e6", "--periods", "4"], "hd3_dbc", 0.0),
    (["settle", "--name", "rail_settle_us", "--tolerance", "0.01"], "rail_settle_us", 1e6),
    (["osc", "--window", "1e-6", "--amplitude-name", "osc_amp_mv"], "osc_amp_mv", 0.0),
    (["cutoff", "--name", "fc_err_8p5_pct", "--nominal", "8.5e6"], "fc_err_8p5_pct", 1e6),
])
def test_missing_file(tmp_path, argv, name, value):
    status, lines = run("--dir", str(tmp_path), *argv[:1], "--file", "absent.txt", *argv[1:])
    assert status == 1
    assert figures(lines) == {name: value}
    reason = [line for line in lines if " = " not in line]
    assert len(reason) == 1 and "absent.txt: no such file" in reason[0]
    assert "=" not in reason[0]


def test_garbled_file(tmp_path):
    (tmp_path / "bad.txt").write_text("0 1\n1e-9 x\n")
    status, lines = run("--dir", str(tmp_path), "hd3", "--file", "bad.txt", "--frequency", "2e6", "--periods", "4")
    assert status == 1
    assert figures(lines) == {"hd3_dbc": 0.0}
    assert any("bad.txt, line 2" in line for line in lines)


def test_failed_measurement_on_good_file():
    # the step record has no oscillation
    status, lines = run("--dir", str(CASES), "osc", "--file", "rc_step.txt", "--column", "1", "--window", "1e-6",
                        "--amplitude-name", "osc_amp_mv", "--frequency-name", "osc_freq_mhz")
    assert status == 1
    assert figures(lines) == {"osc_amp_mv": 0.0, "osc_freq_mhz": 0.0}


def test_never_settles_prints_failure(tmp_path):
    time = np.linspace(0, 1e-6, 1001)
    write_table(tmp_path / "ramp.txt", time, time / 1e-6)
    status, lines = run("--dir", str(tmp_path), "settle", "--file", "ramp.txt", "--name", "cm_settle_ns",
                        "--tolerance", "1e-3", "--absolute")
    assert status == 1
    assert figures(lines) == {"cm_settle_ns": 1e6}
    assert any("never settles" in line for line in lines)


def test_no_cutoff_fails_both_figures(tmp_path):
    freq = np.logspace(5, 7, 101)
    write_table(tmp_path / "flat.txt", freq, np.zeros(freq.size))
    status, lines = run("--dir", str(tmp_path), "cutoff", "--file", "flat.txt", "--name", "fc_err_7p5_pct",
                        "--nominal", "7.5e6", "--atten-name", "atten_2fc_7p5_db")
    assert status == 1
    assert figures(lines) == {"fc_err_7p5_pct": 1e6, "atten_2fc_7p5_db": 0.0}


def test_attenuation_beyond_the_sweep(tmp_path):
    freq = np.logspace(5, np.log10(12e6), 201)
    write_table(tmp_path / "short.txt", freq, -10 * np.log10(1 + (freq / 8.5e6) ** 12))
    status, lines = run("--dir", str(tmp_path), "cutoff", "--file", "short.txt", "--name", "fc_err_8p5_pct",
                        "--nominal", "8.5e6", "--atten-name", "atten_2fc_8p5_db")
    assert status == 1
    found = figures(lines)
    assert found["fc_err_8p5_pct"] == pytest.approx(-0.04, abs=0.05)
    assert found["atten_2fc_8p5_db"] == 0.0


def test_fail_value_option(tmp_path):
    status, lines = run("--dir", str(tmp_path), "settle", "--file", "absent.txt", "--name", "rail_settle_us",
                        "--tolerance", "0.01", "--fail-value", "999")
    assert status == 1
    assert figures(lines) == {"rail_settle_us": 999.0}


def test_name_without_unit():
    status, lines = run("--dir", str(CASES), "settle", "--file", "rc_step.txt", "--name", "rail_settle",
                        "--tolerance", "0.01")
    assert status == 2
    assert lines == []


def test_module_entry():
    result = subprocess.run(
        [sys.executable, "-m", "aafmeas", "--dir", str(CASES), "osc", "--file", "rc_step.txt", "--column", "2",
         "--window", "1e-6", "--frequency-name", "osc_freq_mhz"],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "osc_freq_mhz = 4.4"
