import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .measure import attenuation, cutoff, hd3_dbc, oscillation, settle_time
from .wrdata import read_wrdata

# A figure's unit is the last word of its name, so the name and the number can't disagree.
UNITS = {
    "time": {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9},
    "frequency": {"hz": 1.0, "khz": 1e3, "mhz": 1e6},
    "voltage": {"v": 1.0, "mv": 1e-3, "uv": 1e-6},
    "level": {"db": 1.0, "dbc": 1.0},
    "ratio": {"pct": 1.0},
}

# Values printed in place of a figure that could not be taken. Each fails the
# specification's limit on that figure.
FAILED = {"time": 1e6, "frequency": 0.0, "voltage": 0.0, "level": 0.0, "ratio": 1e6}


class UsageError(Exception):
    pass


def unit_of(name, kind):
    suffix = name.rsplit("_", 1)[-1].lower() if "_" in name else ""
    units = UNITS[kind]
    if suffix not in units:
        raise UsageError(f"figure {name} must end in a {kind} unit ({', '.join('_' + unit for unit in units)})")
    return units[suffix]


class Report:
    def __init__(self, stream):
        self.stream = stream
        self.failed = False

    def figure(self, name, value, scale=1.0):
        print(f"{name} = {value / scale:.6g}", file=self.stream)

    def failure(self, name, value, reason):
        self.failed = True
        reason = str(reason).replace("=", ":")
        print(f"{name} not measured: {reason}", file=self.stream)
        print(f"{name} = {value:.6g}", file=self.stream)


def load(args, columns):
    path = Path(args.file)
    if not path.is_absolute():
        path = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".") / path
    table = read_wrdata(path)
    return table.scale, [table.column(index) for index in columns]


# Sub-commands

def run_hd3(args, report):
    unit_of(args.name, "level")
    try:
        time, (value,) = load(args, [args.column])
        result = hd3_dbc(time, value, args.frequency, args.periods)
    except MeasurementError as error:
        report.failure(args.name, args.fail_value if args.fail_value is not None else FAILED["level"], error)
        return
    report.figure(args.name, result)


def run_settle(args, report):
    scale = unit_of(args.name, "time")
    try:
        time, (value,) = load(args, [args.column])
        result = settle_time(time, value, args.start, args.tolerance, final=args.final,
                             absolute=args.absolute, hold=args.hold)
    except MeasurementError as error:
        report.failure(args.name, args.fail_value if args.fail_value is not None else FAILED["time"], error)
        return
    report.figure(args.name, result, scale)


def run_osc(args, report):
    figures = []
    if args.amplitude_name:
        figures.append((args.amplitude_name, "voltage", lambda found: found.amplitude))
    if args.frequency_name:
        figures.append((args.frequency_name, "frequency", lambda found: found.frequency))
    if args.period_name:
        figures.append((args.period_name, "time", lambda found: found.period))
    if not figures:
        raise UsageError("osc needs --amplitude-name, --frequency-name or --period-name")
    scales = [unit_of(name, kind) for name, kind, _ in figures]

    try:
        time, (value,) = load(args, [args.column])
        found = oscillation(time, value, args.window)
    except MeasurementError as error:
        for position, (name, kind, _) in enumerate(figures):
            default = FAILED[kind]
            if position == 0 and args.fail_value is not None:
                default = args.fail_value
            report.failure(name, default, error)
        return
    for (name, _, pick), scale in zip(figures, scales):
        report.figure(name, pick(found), scale)


def magnitude_db(args, values):
    if args.form == "db":
        return values[0]
    if args.form == "mag":
        magnitude = np.abs(values[0])
    else:
        magnitude = np.hypot(values[0], values[1])
    if np.any(magnitude <= 0):
        raise MeasurementError("a magnitude of zero has no level in dB")
    return 20 * np.log10(magnitude)


def run_cutoff(args, report):
    if args.nominal is not None:
        if args.nominal <= 0:
            raise UsageError("--nominal must be positive")
        kind = "ratio"
    else:
        kind = "frequency"
    scale = unit_of(args.name, kind)
    if args.atten_name:
        unit_of(args.atten_name, "level")
    columns = [args.column, args.column + 1] if args.form == "complex" else [args.column]

    try:
        freq, values = load(args, columns)
        level = magnitude_db(args, values)
        found = cutoff(freq, level, reference_db=args.reference_db)
    except MeasurementError as error:
        report.failure(args.name, args.fail_value if args.fail_value is not None else FAILED[kind], error)
        if args.atten_name:
            report.failure(args.atten_name, FAILED["level"], "no cut-off")
        return
    if kind == "ratio":
        report.figure(args.name, 100.0 * (found / args.nominal - 1.0))
    else:
        report.figure(args.name, found, scale)

    if args.atten_name:
        try:
            result = attenuation(freq, level, args.atten_factor * found, reference_db=args.reference_db)
        except MeasurementError as error:
            report.failure(args.atten_name, FAILED["level"], error)
            return
        report.figure(args.atten_name, result)


# Command line

def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m aafmeas",
        description="Figures from ngspice wrdata files, printed as 'name = number'. "
        "A figure that can't be taken is printed with a value that fails its limit, "
        "after a line that gives the reason, and the exit status is then 1.",
    )
    top.add_argument("--dir", help="folder of relative files (default: $SIGNOFF_DIR, else the current folder)")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("--file", required=True, help="wrdata file")
        sub.add_argument("--column", type=int, default=1, help="column of the value, the scale being column 0 (default 1)")
        sub.add_argument("--fail-value", type=float, help="value printed when the first figure can't be taken")
        return sub

    sub = command("hd3", "third harmonic in dBc over whole periods at the end of a transient")
    sub.add_argument("--name", default="hd3_dbc")
    sub.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    sub.add_argument("--periods", type=int, required=True, help="whole periods transformed")
    sub.set_defaults(run=run_hd3)

    sub = command("settle", "time from --start until the value stays inside its tolerance")
    sub.add_argument("--name", required=True, help="figure, ending in _s, _ms, _us or _ns")
    sub.add_argument("--start", type=float, default=0.0, help="time the figure counts from, in s")
    sub.add_argument("--tolerance", type=float, required=True, help="fraction of the final value, or a band in volts with --absolute")
    sub.add_argument("--absolute", action="store_true")
    sub.add_argument("--final", type=float, help="final value (default: the last sample)")
    sub.add_argument("--hold", type=float, help="time the value must stay settled before the end, in s")
    sub.set_defaults(run=run_settle)

    sub = command("osc", "period and peak amplitude over the last --window seconds")
    sub.add_argument("--window", type=float, required=True, help="in s")
    sub.add_argument("--amplitude-name", help="figure ending in _v, _mv or _uv")
    sub.add_argument("--frequency-name", help="figure ending in _hz, _khz or _mhz")
    sub.add_argument("--period-name", help="figure ending in _s, _ms, _us or _ns")
    sub.set_defaults(run=run_osc)

    sub = command("cutoff", "-3 dB frequency of an .ac table and the attenuation above it")
    sub.add_argument("--name", required=True, help="cut-off figure, in _hz, _khz or _mhz, or in _pct with --nominal")
    sub.add_argument("--form", choices=["db", "mag", "complex"], default="db",
                     help="the column holds dB, a linear magnitude, or the real part with the imaginary part next")
    sub.add_argument("--nominal", type=float, help="selected cut-off in Hz, to print the error in percent")
    sub.add_argument("--reference-db", type=float, help="passband level (default: the lowest frequency's)")
    sub.add_argument("--atten-name", help="attenuation figure, ending in _db")
    sub.add_argument("--atten-factor", type=float, default=2.0, help="attenuation is taken at this multiple of the cut-off")
    sub.set_defaults(run=run_cutoff)
    return top


def main(argv=None, stream=None):
    stream = sys.stdout if stream is None else stream
    args = parser().parse_args(argv)
    report = Report(stream)
    try:
        args.run(args, report)
    except UsageError as error:
        print(f"python3 -m aafmeas {args.command}: {error}", file=sys.stderr)
        return 2
    return 1 if report.failed else 0
