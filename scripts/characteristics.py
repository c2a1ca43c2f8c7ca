#!/usr/bin/env python3
"""Write the characteristics tables of doc/datasheet.md and README.md from one sign-off run."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from signoff_results import CONFIG, ROOT, RunError, read_config, read_table, typical_corner  # noqa: E402

BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"
TARGETS = [Path("doc/datasheet.md"), Path("README.md")]
HEADER = ["row", "parameter", "limit", "min", "typ", "max", "view", "met"]

# signoff writes "configured" for kind models when no cell runs from its schematic, and this
# project configures drawn layouts only
VIEWS = {"schematic": "schematic", "layout": "extracted layout", "configured": "extracted layout"}


# Values of the run

def read_values(path):
    path = Path(path)
    values = {}
    for number, line in read_table(path, ["row", "where", "value", "unit", "netlist"]):
        row, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path}, line {number}: value {line[2]!r} is not a finite number")
        if netlist not in VIEWS:
            raise RunError(f"{path}, line {number}: netlist {netlist!r} is not one of {', '.join(VIEWS)}")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def parse_where(where):
    """('tt', {'temp': '27', 'vdd': '3.0'}, None) from 'tt temp=27 vdd=3.0', ('tt', {}, '2') from 'tt sample 2'."""
    words = where.split()
    corner, settings, sample = words[0] if words else "", {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = rest.pop(0)
        elif "=" in word:
            key, value = word.split("=", 1)
            settings[key] = value
        else:
            settings[word] = ""
    return corner, settings, sample


def typical(points, temp, vdd):
    on_tt = [(parse_where(where), value) for where, value in points if where.split()[:1] == ["tt"]]
    if not on_tt:
        return None
    nominal = []
    for (_, settings, sample), value in on_tt:
        if sample is None and set(settings) <= {"temp", "vdd"}:
            try:
                if float(settings.get("temp", temp)) == temp and float(settings.get("vdd", vdd)) == vdd:
                    nominal.append(value)
            except ValueError:
                continue
    return statistics.median(nominal or [value for _, value in on_tt])


# Table

def number(value, unit):
    if unit == "count":
        return f"{value:.0f}"
    if value == 0:
        text = "0"
    else:
        decimals = max(0, 2 - math.floor(math.log10(abs(value))))
        text = f"{value:.{decimals}f}"
    return with_unit(text, unit)


def with_unit(text, unit):
    if unit in ("", "count"):
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return with_unit(f"{low:g} to {high:g}", unit)
    if low is not None:
        return "at least " + with_unit(f"{low:g}", unit)
    if high is not None:
        return "at most " + with_unit(f"{high:g}", unit)
    return "no limit"


# signoff's own verdict on each row, as its report gives it
STATUS = {"pass": "met", "fail": "missed", "error": "no figure at some points"}


def read_report(path):
    """Status, text and pending reason of each spec row in signoff's report.json."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path}: no spec check with items ({error})") from None
    found = {}
    for item in items:
        try:
            found[item["name"]] = (item["status"], item.get("pending"))
        except (KeyError, TypeError):
            raise RunError(f"{path}: a spec item without name or status") from None

    # A stretch row gates nothing, so signoff gives it as a note rather than an item.
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\S+), (met|missed)\b", str(note))
        if match:
            found[match.group(1)] = ("pass" if match.group(2) == "met" else "fail", None)
    return found


def verdict(row, status, pending):
    if status not in STATUS:
        raise RunError(f"row {row['name']}: status {status!r} in the report is not one of {', '.join(STATUS)}")
    word = STATUS[status]
    if row.get("stretch"):
        word += " (stretch)"
    if pending:
        word += " (pending)"
    return word


def table(rows, values, statuses, tt, views):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        points = values.get(name, [])
        numbers = [value for _, value, _, _ in points]
        if numbers:
            middle = typical([(where, value) for where, value, _, _ in points], tt["temp"], tt["vdd"])
            low, middle, high = number(min(numbers), unit), "" if middle is None else number(middle, unit), \
                number(max(numbers), unit)
        else:
            low = middle = high = "none written"
        if name in views:
            view = views[name]
        else:
            view = " and ".join(sorted({VIEWS[netlist] for _, _, _, netlist in points})) or ""
        cells = [f"`{name}`", row.get("about", name), limit_text(row), low, middle, high, view,
                 verdict(row, *statuses[name])]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return lines


def block(rows, values, statuses, run, tt, views):
    lines = table(rows, values, statuses, tt, views)
    lines += [
        "",
        f"The table is written by `scripts/characteristics.py` from spec/values.csv and report.json of one sign-off run ({run}).",
        "The last column is signoff's verdict on the row, and a row that stands in signoff/pending says so.",
        "signoff writes no value for a row where some point gave no figure, so such a row reads \"none written\".",
        "Minimum and maximum are over every point of the row. Typical is the row's point at tt,",
        f"{tt['temp']:g} C and {tt['vdd']:g} V, or the median of its tt points where it has no such point.",
        "The view is schematic where at least one cell ran from its schematic netlist, and extracted",
        "layout where every cell ran from its extracted layout.",
    ]
    return "\n".join(lines)


def replace_block(path, text):
    try:
        old = path.read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    begins = [match.start() for match in re.finditer(re.escape(BEGIN), old)]
    ends = [match.start() for match in re.finditer(re.escape(END), old)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise RunError(f"{path}: needs exactly one line {BEGIN} and, below it, one line {END}")
    start = begins[0] + len(BEGIN)
    return old[:start] + "\n\n" + text + "\n\n" + old[ends[0]:]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the characteristics tables of doc/datasheet.md and README.md, between their "
        f"lines {BEGIN} and {END}, from spec/values.csv and report.json of one sign-off run. Nothing is "
        "written when a file or a marker is missing or a row of the configuration is not in the report.")
    parser.add_argument("run_folder", help="the run's folder, build/signoff/aaf, which holds report.json and spec/values.csv")
    parser.add_argument("run", help='name of the run, as the tables give it (e.g. "CI run of 1a2b3c4")')
    parser.add_argument("--view", action="append", default=[], metavar="ROW=VIEW",
                        help='the view of a row that is not a netlist, e.g. "model_8p5=model" (may be repeated)')
    parser.add_argument("--root", default=str(ROOT), help="the project's root (default: this script's)")
    args = parser.parse_args(argv)
    root = Path(args.root)

    try:
        run = " ".join(args.run.split())
        if not run or "|" in run:
            raise RunError(f"the run's name {args.run!r} must be a line of text with no |")

        config = read_config(CONFIG, root)
        rows = config["spec"]
        names = [row["name"] for row in rows]
        temp, vdd = typical_corner(config)
        tt = {"temp": temp, "vdd": vdd}
        views = {}
        for given in args.view:
            name, equals, view = given.partition("=")
            if not equals or not view.strip() or "|" in view:
                raise RunError(f"--view {given!r} must be ROW=VIEW")
            views[name] = view.strip()
        unknown = [name for name in views if name not in names]
        if unknown:
            raise RunError(f"--view names rows that {CONFIG} does not have: {', '.join(unknown)}")

        folder = Path(args.run_folder)
        values = read_values(folder / "spec" / "values.csv")
        statuses = read_report(folder / "report.json")
        missing = [name for name in names if name not in statuses]
        if missing:
            raise RunError(f"{folder / 'report.json'}: no item for {len(missing)} rows of {CONFIG}: {', '.join(missing)}")
        extra = [name for name in values if name not in names]
        if extra:
            raise RunError(f"{folder / 'spec' / 'values.csv'}: rows that {CONFIG} does not have: {', '.join(extra)}")
        for row in rows:
            units = {unit for _, _, unit, _ in values.get(row["name"], [])}
            if units and units != {row.get("unit", "")}:
                raise RunError(f"{folder / 'spec' / 'values.csv'}: row {row['name']} is in {', '.join(sorted(units))}, "
                               f"the configuration gives {row.get('unit', '')}")

        text = block(rows, values, statuses, run, tt, views)
        written = {root / target: replace_block(root / target, text) for target in TARGETS}
    except RunError as error:
        print(f"characteristics.py: {error}; nothing written", file=sys.stderr)
        return 1

    for path, new in written.items():
        path.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
