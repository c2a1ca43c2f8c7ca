import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "trim_report.py"
spec = importlib.util.spec_from_file_location("trim_report", SCRIPT)
trim_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_report)

SLOW = "slow_cload_1p_cm_offset_0.0_temp_85.0_vdd_3.0"

GOOD = """trim_step_min_pct = 0.29
trim_step_max_pct = 0.555
fc_untrimmed_7p5_pct = -18.1
fc_untrimmed_8p0_pct = -18.0
fc_untrimmed_8p5_pct = -17.9
transistor_runs = 9
rounds = 3
trimmed = 1
code_7p5 = 14
code_8p0 = 17
code_8p5 = 19
fc_trim_7p5_pct = -0.0757
fc_trim_8p0_pct = 2.2
fc_trim_8p5_pct = -3.4
"""

VISITS = """band,code,visited,f_osc_hz,source
7p5,14,1,4.1e6,transistors
7p5,64,1,3.2e6,transistors
7p5,65,0,3.1e6,transistors
"""


def point(runs, run, folder, log, visits=None, status="0"):
    where = runs / run / "spec" / "trim_record" / folder
    where.mkdir(parents=True)
    (where / "command.log").write_text(log)
    if visits:
        (where / "trim_visits.csv").write_text(visits)
    (runs / f"{run}.status").write_text(status + "\n")


def rows(text, start):
    return [line for line in text.splitlines() if line.startswith(f"| {start}")]


def test_trimmed_rows_codes_visits_and_verdicts(tmp_path):
    point(tmp_path, "slow", SLOW, GOOD, VISITS)
    out = tmp_path / "trim.md"
    assert trim_report.write(tmp_path, out, "`make trim` of abc1234") == []
    text = out.read_text()
    assert "`make trim` of abc1234" in text
    band_7p5, band_8p0, band_8p5 = rows(text, "slow, 85 C, 3 V | ")[:3]
    assert band_7p5 == "| slow, 85 C, 3 V | 7.5 | -18.100 | 14 | -0.076 | 14 64 | met, inside the goal |"
    assert band_8p0.endswith("| 17 | 2.200 | none | met |")
    assert band_8p5.endswith("| 19 | -3.400 | none | missed |")
    assert "| slow, 85 C, 3 V | 1 | 3 | 9 | 0.290 | 0.555 |" in text
    assert "| tt | all | none | none | none | none | not run in this record |" in text


def test_failures_are_recorded_and_returned(tmp_path):
    failed = GOOD.replace("fc_trim_8p0_pct = 2.2\n", "fc_trim_8p0_pct not measured: no 3 dB point\nfc_trim_8p0_pct = -100\n")
    point(tmp_path, "slow", SLOW, failed, VISITS)
    point(tmp_path, "fast", "fast_cload_1p_cm_offset_0.0_temp_85.0_vdd_3.6", "trim: ngspice on trim_tm.sp: aborted\n",
          status="1")
    (tmp_path / "tt.status").write_text("2\n")
    out = tmp_path / "trim.md"
    assert sorted(trim_report.write(tmp_path, out, "run")) == [("fast", "1"), ("tt", "2")]
    text = out.read_text()
    assert rows(text, "slow, 85 C, 3 V | 8.0")[0].endswith("| none | none | failed: no 3 dB point |")
    assert rows(text, "fast, 85 C, 3.6 V | 7.5")[0].endswith("failed: trim: ngspice on trim_tm.sp: aborted |")
    assert "| tt | all | none | none | none | none | failed: no point ran, status 2 |" in text


def test_a_sample_is_named(tmp_path):
    point(tmp_path, "slow-mismatch", SLOW + "_sample_3", GOOD, VISITS)
    out = tmp_path / "trim.md"
    trim_report.write(tmp_path, out, "run")
    assert rows(out.read_text(), "slow, 85 C, 3 V, sample 3 | 7.5")
