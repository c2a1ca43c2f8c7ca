"""Reading a sign-off run of aaf: its configuration, point folders and post logs."""

import argparse
import csv
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/aaf.toml")
LIMITS = Path("signoff/aaf.limits.toml")

BANDS = {"7p5": 7.5e6, "8p0": 8.0e6, "8p5": 8.5e6}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SETTING = re.compile(r"_(temp|vdd|cload|cm_offset|sample)_([^_]+)")


class RunError(Exception):
    pass


def read_config(path, root=ROOT):
    """A configuration with its includes, whose paths are relative to the project's root."""
    path = Path(root) / path
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None

    includes = config.pop("include", [])
    merged = {"spec": [], "corner": []}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(include, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def typical_corner(config):
    """Temperature and supply of the tt corner."""
    for corner in config.get("corner", []):
        if corner.get("name") == "tt" and "temp" in corner and "vdd" in corner:
            return float(corner["temp"]), float(corner["vdd"])
    raise RunError("the configuration has no tt corner with its temp and vdd")


def limit_of(name, root=ROOT):
    """(min, max) of a row of the specification, either of which can be None."""
    for row in read_config(LIMITS, root)["spec"]:
        if row["name"] == name:
            return row.get("min"), row.get("max")
    raise RunError(f"{LIMITS} has no row {name}")


# Point folders (tt_temp_27_vdd_3.0, fast_sample_2, slow_cload_0.9p)

def parse_point(name):
    first = SETTING.search(name)
    corner = name[:first.start()] if first else name
    settings = {key: value for key, value in SETTING.findall(name)}
    return corner, settings


def point_label(name):
    corner, settings = parse_point(name)
    words = [corner]
    if "temp" in settings:
        words.append(f"{settings['temp']} C")
    if "vdd" in settings:
        words.append(f"{settings['vdd']} V")
    if "cload" in settings:
        words.append(f"{settings['cload']}F load")
    if "cm_offset" in settings:
        words.append(f"input common mode {settings['cm_offset']} V off vcm")
    if "sample" in settings:
        words.append(f"sample {settings['sample']}")
    return ", ".join(words)


def point_folders(spec, bench):
    folders = sorted(path for path in (Path(spec) / bench).glob("*/") if path.is_dir())
    if not folders:
        raise RunError(f"{Path(spec) / bench}: no run folders")
    return folders


def typical_folder(folders, temp=27.0, vdd=3.3):
    """The tt folder at temp and vdd, else the plain tt folder at temp whose supply is nearest."""
    plain = []
    for folder in folders:
        corner, settings = parse_point(folder.name)
        if corner == "tt" and set(settings) <= {"temp", "vdd"} and float(settings.get("temp", temp)) == temp:
            plain.append((abs(float(settings.get("vdd", vdd)) - vdd), folder))
    if not plain:
        raise RunError(f"no tt run folder at {temp:g} C among {folders[0].parent}")
    return min(plain)[1]


def figures(folder):
    """The 'name = number' lines of a run folder's post.log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        return {}
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


# Files and plots

def read_table(path, header):
    """(line number, fields) of each line of a CSV file whose first line must be `header`."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or [cell.strip() for cell in lines[0]] != header:
        raise RunError(f"{path}: the first line must be {','.join(header)}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(header):
            raise RunError(f"{path}, line {number}: {len(line)} fields where {len(header)} are expected")
        found.append((number, line))
    return found


def plot_arguments(description, bench, picture, views, argv):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("spec", help=f"the run's spec folder (build/signoff/aaf/spec), whose {bench} folder is read")
    parser.add_argument("run", help='name of the run for the title (e.g. "CI run of 1a2b3c4")')
    parser.add_argument("--view", required=True, choices=views, help="what the runs simulated")
    parser.add_argument("--out", default=str(ROOT / "doc" / picture))
    return parser.parse_args(argv)


def finish(figure, axes, out, corner):
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc=corner)
    figure.tight_layout()
    figure.savefig(out)
