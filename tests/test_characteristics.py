import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "characteristics.py"
spec = importlib.util.spec_from_file_location("characteristics", SCRIPT)
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)

LIMITS = '''
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40

[[spec]]
name = "fc_8p0"
figure = "ac.fc_err_8p0_pct"
unit = "%"
about = "cut-off error, 8.0 MHz selected"
min = -20
max = 20

[[spec]]
name = "noise_8p0"
figure = "noise.noise_8p0_uvrms"
unit = "uVrms"
about = "integrated output noise, 8.0 MHz selected"
max = 400

[[spec]]
name = "hd3_stretch"
figure = "hd3.hd3_dbc"
unit = "dBc"
about = "stretch goal for the third harmonic"
max = -46
stretch = true
'''

CONFIG = '''include = "signoff/aaf.limits.toml"

[[spec]]
name = "atten_8p0"
figure = "ac.atten_2fc_8p0_db"
unit = "dB"
about = "attenuation at twice the measured cut-off, 8.0 MHz selected"
min = 30
'''

VALUES = [
    "row,where,value,unit,netlist",
    "fc_8p0,tt temp=27 vdd=3.3,-1.5,%,schematic",
    "fc_8p0,tt temp=85 vdd=3.6,-1.9,%,schematic",
    "fc_8p0,slow temp=-40 vdd=3.0,-15.02,%,schematic",
    "noise_8p0,tt temp=27 vdd=3.0,125,uVrms,layout",
    "noise_8p0,tt temp=85 vdd=3.0,140,uVrms,layout",
    "noise_8p0,tt temp=85 vdd=3.6,153,uVrms,layout",
    "noise_8p0,slow temp=85 vdd=3.0,160,uVrms,layout",
    "hd3_stretch,tt temp=27 vdd=3.3,-44.0,dBc,schematic",
    "hd3_stretch,slow temp=-40 vdd=3.0,-58.28,dBc,schematic",
    "atten_8p0,tt sample 1,35.669,dB,schematic",
    "atten_8p0,tt sample 2,36.2,dB,schematic",
    "atten_8p0,slow sample 1,35.9,dB,schematic",
]

STATUSES = {"fc_8p0": ("pass", None), "noise_8p0": ("pass", None), "hd3_stretch": ("fail", None),
            "atten_8p0": ("pass", None)}


def report(statuses):
    """signoff's report: items for rows that gate, notes for stretch rows."""
    items, notes = [], []
    for name, (status, pending) in statuses.items():
        if name == "hd3_stretch":
            word = "met" if status == "pass" else "missed"
            notes.append(f"stretch row {name}, {word} on the schematic: -44 dBc (at most -46)")
            continue
        items.append({"name": name, "status": status, "text": "as signoff prints it"} | ({"pending": pending} if pending else {}))
    return json.dumps({"verdict": "OPEN", "checks": {"spec": {"status": "pass", "items": items, "notes": notes}}})


DATASHEET = """# aaf datasheet

## Characteristics

Hand-written text before the table.

<!-- characteristics: begin -->
| old | table |
|---|---|
<!-- characteristics: end -->

Hand-written text after the table.
"""

README = """# aaf

## Results

<!-- characteristics: begin -->
<!-- characteristics: end -->

## Use
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "signoff" / "aaf.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "aaf.toml").write_text(CONFIG)
    (tmp_path / "doc" / "datasheet.md").write_text(DATASHEET)
    (tmp_path / "README.md").write_text(README)
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text("\n".join(VALUES) + "\n")
    (tmp_path / "run" / "report.json").write_text(report(STATUSES))
    return tmp_path


def run(project, *extra, folder="run", name="CI run of 1a2b3c4"):
    return characteristics.main([str(project / folder), name, "--root", str(project), *extra])


def rows(text):
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0].startswith("`"):
            found[cells[0].strip("`")] = dict(zip(characteristics.HEADER[1:], cells[1:]))
    return found


def texts(project):
    return (project / "doc" / "datasheet.md").read_text(), (project / "README.md").read_text()


# Tables

def test_both_tables_are_written(project):
    assert run(project) == 0
    datasheet, readme = texts(project)
    for text in (datasheet, readme):
        table = rows(text)
        assert list(table) == ["fc_8p0", "noise_8p0", "hd3_stretch", "atten_8p0"]
        assert "CI run of 1a2b3c4" in text and "scripts/characteristics.py" in text
        assert "| old | table |" not in text
    assert datasheet.startswith(DATASHEET.split("<!--")[0])
    assert datasheet.endswith("<!-- characteristics: end -->\n\nHand-written text after the table.\n")
    assert readme.endswith("<!-- characteristics: end -->\n\n## Use\n")


def test_columns(project):
    assert run(project) == 0
    table = rows(texts(project)[0])

    # typical is the point at tt, 27 C, 3.3 V
    assert table["fc_8p0"] == {
        "parameter": "cut-off error, 8.0 MHz selected", "limit": "-20 to 20%", "min": "-15.0%",
        "typ": "-1.50%", "max": "-1.50%", "view": "schematic", "met": "met",
    }
    # no point at 27 C and 3.3 V: the median of the three tt points
    assert table["noise_8p0"]["typ"] == "140 uVrms"
    assert table["noise_8p0"]["limit"] == "at most 400 uVrms"
    assert table["noise_8p0"]["view"] == "extracted layout"
    # samples are not the typical point either: the median of tt's two
    assert table["atten_8p0"]["typ"] == "35.9 dB"
    assert table["atten_8p0"]["limit"] == "at least 30 dB"
    assert table["hd3_stretch"]["met"] == "missed (stretch)"
    assert table["hd3_stretch"]["max"] == "-44.0 dBc"


def test_model_rows(project):
    assert run(project, "--view", "noise_8p0=model") == 0
    assert rows(texts(project)[1])["noise_8p0"]["view"] == "model"


def test_second_run_replaces_the_first(project):
    assert run(project, name="CI run of 1a2b3c4") == 0
    assert run(project, name="CI run of 5d6e7f8") == 0
    for text in texts(project):
        assert "5d6e7f8" in text and "1a2b3c4" not in text
        assert text.count("| `fc_8p0` |") == 1


# Refusals, which leave both files as they were

def refused(project, capsys, *argv, **options):
    before = texts(project)
    assert run(project, *argv, **options) != 0
    assert texts(project) == before
    return capsys.readouterr().err


def test_missing_values_file(project, capsys):
    (project / "run" / "spec" / "values.csv").unlink()
    assert "no such file" in refused(project, capsys)


def test_missing_report(project, capsys):
    (project / "run" / "report.json").unlink()
    assert "no such file" in refused(project, capsys)


def test_row_missing_from_the_report(project, capsys):
    (project / "run" / "report.json").write_text(report({k: v for k, v in STATUSES.items() if k != "noise_8p0"}))
    assert "noise_8p0" in refused(project, capsys)


def test_unknown_status(project, capsys):
    (project / "run" / "report.json").write_text(report(STATUSES | {"fc_8p0": ("unsure", None)}))
    assert "unsure" in refused(project, capsys)


def test_missing_marker(project, capsys):
    (project / "README.md").write_text(README.replace("<!-- characteristics: end -->\n", ""))
    assert "README.md" in refused(project, capsys)


def test_missing_target(project, capsys):
    (project / "doc" / "datasheet.md").unlink()
    before = (project / "README.md").read_text()
    assert run(project) != 0
    assert (project / "README.md").read_text() == before


def test_row_without_value_is_written_as_such(project):
    (project / "run" / "spec" / "values.csv").write_text(
        "\n".join(line for line in VALUES if not line.startswith("noise_8p0")) + "\n")
    (project / "run" / "report.json").write_text(report(STATUSES | {"noise_8p0": ("error", "a pending reason")}))
    assert run(project) == 0
    row = rows(texts(project)[0])["noise_8p0"]
    assert row["min"] == row["typ"] == row["max"] == "none written"
    assert row["met"] == "no figure at some points (pending)"


def test_verdict_is_the_reports(project):
    # the values meet the limit, the report says that some points gave no figure
    (project / "run" / "report.json").write_text(report(STATUSES | {"fc_8p0": ("error", "a pending reason")}))
    assert run(project) == 0
    assert rows(texts(project)[0])["fc_8p0"]["met"] == "no figure at some points (pending)"


def test_row_not_in_the_configuration(project, capsys):
    (project / "run" / "spec" / "values.csv").write_text("\n".join(VALUES + ["power,tt temp=27 vdd=3.3,15,mW,schematic"]) + "\n")
    assert "power" in refused(project, capsys)


@pytest.mark.parametrize("line", [
    "fc_8p0,tt temp=-40 vdd=3.0,nan,%,schematic",
    "fc_8p0,tt temp=-40 vdd=3.0,-1.8,%",
    "fc_8p0,tt temp=-40 vdd=3.0,-1.8,%,unknown",
    "fc_8p0,tt temp=-40 vdd=3.0,-1.8,dB,schematic",
])
def test_garbled_values(project, capsys, line):
    (project / "run" / "spec" / "values.csv").write_text("\n".join(VALUES + [line]) + "\n")
    refused(project, capsys)


def test_unknown_model_row(project, capsys):
    assert "nothing" in refused(project, capsys, "--view", "nothing=model")


def test_garbled_view(project, capsys):
    assert "ROW=VIEW" in refused(project, capsys, "--view", "noise_8p0")
