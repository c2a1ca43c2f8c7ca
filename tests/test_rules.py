import re
import subprocess
import sys
from pathlib import Path

import pytest

# Import here rather than fail collection, so a python without klayout fails
# these tests and still runs the rest of the suite.
try:
    import klayout.db as db
except ImportError as error:
    db = None
    klayout_missing = error

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# NMOS with a tie at x 4 to 5, PMOS in an NWell, narrow Metal1 strap
DEVICE = [
    ("Activ", 0, 0, 2, 1), ("GatPoly", 0.8, -0.3, 1.2, 1.3),
    ("Activ", 4, 0, 5, 1), ("pSD", 3.8, -0.2, 5.2, 1.2),
    ("NWell", 0, 4, 6, 8), ("Activ", 1, 5, 3, 6), ("pSD", 0.8, 4.8, 3.2, 6.2),
    ("GatPoly", 1.8, 4.7, 2.2, 6.3),
    ("Metal1", 0, 2, 5, 2.25),
]

METAL_X = 100.0


def write(path, shapes, top="gyrator"):
    assert db is not None, f"klayout.db cannot be imported by {sys.executable}: {klayout_missing}"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, top="gyrator"):
    argv = [sys.executable, str(SCRIPT), str(path)] + (["--top", top] if top else [])
    result = subprocess.run(argv, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def check(tmp_path, extra):
    status, out, err = run(write(tmp_path / "case.gds", DEVICE + extra))
    lines = out.splitlines()
    assert len(lines) == 2 and lines[0].startswith("LU.b:") and lines[1].startswith("wide-metal"), out + err
    counts = [int(re.search(r"(\d+) violations", line).group(1)) for line in lines]
    assert status == (1 if any(counts) else 0), out + err
    return counts, lines


def pair(layer, width, space, run, other=0.2):
    """A line of the given width beside one of width other, over the given parallel run."""
    return [(layer, METAL_X, -1, METAL_X + width, run + 1),
            (layer, METAL_X + width + space, 0, METAL_X + width + space + other, run)]


def marker_x(line):
    return float(re.search(r"at \(([-\d.]+),", line).group(1))


# device alone

def test_device_alone_passes_with_empty_upper_metals(tmp_path):
    counts, lines = check(tmp_path, [])
    assert counts == [0, 0]
    assert "1 N+ areas" in lines[0] and "1 ties" in lines[0]
    assert "Metal1 1," in lines[1] and "TopMetal2 0" in lines[1]


# LU.b

@pytest.mark.parametrize("far, violations", [(19, 0), (21, 1)])
def test_lu_b_straight(tmp_path, far, violations):
    counts, _ = check(tmp_path, [("Activ", 5 + far - 1, 0, 5 + far, 1)])
    assert counts == [violations, 0]


@pytest.mark.parametrize("far, violations", [(19, 0), (21, 1)])
def test_lu_b_every_part_of_a_long_area(tmp_path, far, violations):
    counts, lines = check(tmp_path, [("Activ", 10, 0, 5 + far, 1)])
    assert counts == [violations, 0]
    if violations:
        assert marker_x(lines[0]) == pytest.approx(25.5)


# Far corners at 18.9 um and 21.1 um from the tie's corner, at 45 degrees and
# at 22.5 degrees where an octagon would reach out to 21.6 um.
@pytest.mark.parametrize("dx, dy, violations", [
    (13.4, 13.4, 0), (14.9, 14.9, 1), (17.5, 7.25, 0), (19.5, 8.1, 1),
])
def test_lu_b_off_axis(tmp_path, dx, dy, violations):
    x, y = 5 + dx, 1 + dy
    counts, _ = check(tmp_path, [("Activ", x - 1, y - 1, x, y)])
    assert counts == [violations, 0]


def test_lu_b_ignores_n_plus_inside_nwell(tmp_path):
    counts, _ = check(tmp_path, [("NWell", 60, 0, 70, 10), ("Activ", 62, 2, 64, 4)])
    assert counts == [0, 0]


def test_lu_b_p_plus_inside_nwell_is_no_tie(tmp_path):
    extra = [("NWell", 26, -5, 40, 6), ("Activ", 30, 0, 31, 1), ("pSD", 29.8, -0.2, 31.2, 1.2),
             ("Activ", 47, 0, 48, 1)]
    counts, lines = check(tmp_path, extra)
    assert counts == [1, 0]
    assert "1 ties" in lines[0]


# wide-metal spacing

@pytest.mark.parametrize("width, other, space, run, violations", [
    (0.4, 0.2, 0.21, 1.5, 1),
    (0.4, 0.4, 0.21, 1.5, 1),
    (0.4, 0.2, 0.23, 1.5, 0),
    (0.28, 0.2, 0.2, 1.5, 0),
    (0.4, 0.2, 0.21, 0.8, 0),
])
def test_metal1_wide(tmp_path, width, other, space, run, violations):
    counts, lines = check(tmp_path, pair("Metal1", width, space, run, other))
    assert counts == [0, violations]
    if violations:
        assert METAL_X + width <= marker_x(lines[1]) <= METAL_X + width + space


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, violations", [
    (0.5, 0.23, 1.5, 1),
    (0.5, 0.25, 1.5, 0),
    (0.3, 0.23, 1.5, 0),
    (0.5, 0.23, 0.8, 0),
])
def test_upper_metal_wide(tmp_path, layer, width, space, run, violations):
    counts, lines = check(tmp_path, pair(layer, width, space, run))
    assert counts == [0, violations]
    assert f"{layer} 2," in lines[1]


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, violations", [
    (12, 0.55, 15, 1),
    (12, 0.65, 15, 0),
    (8, 0.55, 15, 0),
    (12, 0.55, 8, 0),
])
def test_very_wide_metal(tmp_path, layer, width, space, run, violations):
    counts, lines = check(tmp_path, pair(layer, width, space, run, other=0.5))
    assert counts == [0, violations]
    if violations:
        assert METAL_X + width <= marker_x(lines[1]) <= METAL_X + width + space


@pytest.mark.parametrize("width, space, run, violations", [
    (6, 4.9, 60, 1),
    (6, 5.1, 60, 0),
    (4, 4.9, 60, 0),
    (6, 4.9, 40, 0),
])
def test_top_metal2_wide(tmp_path, width, space, run, violations):
    counts, lines = check(tmp_path, pair("TopMetal2", width, space, run, other=3))
    assert counts == [0, violations]
    assert "TopMetal2 2" in lines[1]


# files the rules cannot be measured on

def assert_fails(status, out, err, message):
    assert status == 2, out + err
    assert "violations" not in out
    assert message in err


def test_missing_file(tmp_path):
    assert_fails(*run(tmp_path / "absent.gds"), "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02 this is no stream " * 20)
    assert_fails(*run(path), "cannot read")


def test_missing_top_cell(tmp_path):
    path = write(tmp_path / "case.gds", DEVICE)
    assert_fails(*run(path, top="ota"), "no cell named ota")


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "pSD", "NWell", "Metal1"])
def test_missing_required_layer(tmp_path, layer):
    path = write(tmp_path / "case.gds", [shape for shape in DEVICE if shape[0] != layer])
    assert_fails(*run(path), f"layer {layer}")


def test_missing_substrate_tie(tmp_path):
    shapes = [shape for shape in DEVICE if shape[1:] not in [(4, 0, 5, 1), (3.8, -0.2, 5.2, 1.2)]]
    assert_fails(*run(write(tmp_path / "case.gds", shapes)), "no substrate tie")
