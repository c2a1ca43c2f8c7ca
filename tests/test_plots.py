import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from aafmeas.testmode import TEST_RATIO

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import signoff_results  # noqa: E402


def script(name):
    pytest.importorskip("matplotlib")
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def butterworth(path, pole):
    freq = np.logspace(5, 8, 301)
    level = -10 * np.log10(1 + (freq / pole) ** 12)
    np.savetxt(path, np.column_stack([freq, level]), fmt="%.9e")


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# Point folders

@pytest.mark.parametrize("name, corner, settings", [
    ("tt_temp_27_vdd_3.0", "tt", {"temp": "27", "vdd": "3.0"}),
    ("fast_temp_-40_vdd_3.6", "fast", {"temp": "-40", "vdd": "3.6"}),
    ("slow_cm_offset_-0.1", "slow", {"cm_offset": "-0.1"}),
    ("tt_cload_0.9p", "tt", {"cload": "0.9p"}),
    ("fast_sample_2", "fast", {"sample": "2"}),
    ("tt", "tt", {}),
])
def test_parse_point(name, corner, settings):
    assert signoff_results.parse_point(name) == (corner, settings)


def test_typical_folder(tmp_path):
    names = ["tt_sample_1", "tt_temp_-40_vdd_3.0", "tt_temp_27_vdd_3.6", "tt_temp_27_vdd_3.0", "slow_temp_27_vdd_3.3"]
    folders = [tmp_path / name for name in names]
    assert signoff_results.typical_folder(folders).name == "tt_temp_27_vdd_3.0"
    assert signoff_results.typical_folder(folders + [tmp_path / "tt_temp_27_vdd_3.3"]).name == "tt_temp_27_vdd_3.3"
    with pytest.raises(signoff_results.RunError):
        signoff_results.typical_folder(folders[:2])


# Plots

def small_picture(plot, out, argv):
    plot.main([*argv, "--out", str(out)])
    assert png_size(out) == (640, 360)
    assert out.stat().st_size < 100_000


def test_response(tmp_path):
    plot = script("plot_response")
    for name, scale in (("tt_temp_27_vdd_3.0", 1.0), ("slow_temp_-40_vdd_3.0", 0.85), ("fast_sample_1", 1.15)):
        folder = tmp_path / "spec" / "ac" / name
        folder.mkdir(parents=True)
        for band, nominal in signoff_results.BANDS.items():
            butterworth(folder / f"ac_{band}.txt", nominal * scale)
    (tmp_path / "spec" / "ac" / "fast_sample_2").mkdir()

    small_picture(plot, tmp_path / "response.png", [str(tmp_path / "spec"), "test run", "--view", "schematic"])


def test_testmode_points(tmp_path):
    plot = script("plot_testmode")
    folder = tmp_path / "spec" / "tm" / "tt_temp_85_vdd_3.6"
    folder.mkdir(parents=True)
    for band in signoff_results.BANDS:
        butterworth(folder / f"tm_ac_{band}.txt", 8.0e6)
    (folder / "post.log").write_text("f_osc_7p5_mhz = 4.0\nf_osc_8p0_mhz = 4.129\n")

    found, lost = plot.points(tmp_path / "spec")
    # the -3 dB point of a sixth-order Butterworth lies at its pole times 0.9996
    pole_3db = 8.0e6 * (10 ** 0.3 - 1) ** (1 / 12)
    assert [band for band, _, _ in found] == ["7p5", "8p0"]
    assert found[1][1] == pytest.approx(pole_3db, rel=1e-3)
    # 4.129 MHz times 1.9374 is 7.9995 MHz
    assert found[1][2] == pytest.approx(7_999_524.6, abs=1)
    assert found[0][2] == pytest.approx(4.0e6 * TEST_RATIO)
    assert len(lost) == 1 and "8p5" in lost[0]

    small_picture(plot, tmp_path / "testmode.png", [str(tmp_path / "spec"), "test run", "--view", "extracted layout"])


def test_hd3(tmp_path):
    plot = script("plot_hd3")
    records = tmp_path / "hd3.csv"
    lines = ["band,amplitude_mvpp,hd3_dbc"]
    for band in ("7p5", "8.0", "8p5"):
        lines += [f"{band},{amplitude},{-58 + 40 * math.log10(amplitude / 200):.2f}" for amplitude in (400, 100, 200)]
    records.write_text("\n".join(lines) + "\n")

    bands = plot.read_records(records)
    assert list(bands) == [7.5, 8.0, 8.5]
    assert [amplitude for amplitude, _ in bands[8.0]] == [100, 200, 400]

    small_picture(plot, tmp_path / "hd3.png", [str(records), "test records"])


@pytest.mark.parametrize("text", [
    "band,amplitude,hd3\n7p5,200,-58\n",
    "band,amplitude_mvpp,hd3_dbc\n9p0,200,-58\n",
    "band,amplitude_mvpp,hd3_dbc\n7p5,-200,-58\n",
    "band,amplitude_mvpp,hd3_dbc\n7p5,200,high\n",
    "band,amplitude_mvpp,hd3_dbc\n",
])
def test_hd3_refuses_garbled_records(tmp_path, text):
    plot = script("plot_hd3")
    (tmp_path / "hd3.csv").write_text(text)
    with pytest.raises(signoff_results.RunError):
        plot.read_records(tmp_path / "hd3.csv")


# Cut-off against the trim code

def trim_curve_run(root, corner, values):
    folder = root / corner / "spec" / "trimcurve" / f"{corner}_temp_85.0_vdd_3.0"
    folder.mkdir(parents=True)
    lines = [f"fc_code_{code}_mhz = {value}" for code, value in values.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_trim_curve_known_answer(tmp_path):
    module = script("plot_trim")
    values = {code: 8.0 * (1.2 - code / 320) for code in module.CODES}
    folder = trim_curve_run(tmp_path, "slow", values)
    codes, errors = module.curve(folder)
    assert codes[0] == 0 and codes[-1] == 127
    assert errors[0] == pytest.approx(20.0)
    assert errors[-1] == pytest.approx(100 * (1.2 - 127 / 320 - 1))
    module.main([str(tmp_path), "test run", "--out", str(tmp_path / "trim.png")])
    assert png_size(tmp_path / "trim.png")[0] > 0


def test_trim_curve_missing_code_fails(tmp_path):
    module = script("plot_trim")
    values = {code: 8.0 for code in module.CODES if code != 64}
    folder = trim_curve_run(tmp_path, "fast", values)
    with pytest.raises(signoff_results.RunError, match="code 64"):
        module.curve(folder)


def test_trim_curve_no_runs_fails(tmp_path):
    module = script("plot_trim")
    with pytest.raises(signoff_results.RunError, match="no trimcurve run folders"):
        module.main([str(tmp_path), "test run", "--out", str(tmp_path / "trim.png")])
