#!/usr/bin/env python3
"""Plot the cut-off against the trim code from the runs of `make trim-curve` (doc/trim.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from signoff_results import ROOT, RunError, figures, finish, parse_point  # noqa: E402

CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
NOMINAL_MHZ = 8.0
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def curve(folder):
    """(codes, cut-off errors in %) of one run folder; every code must have its figure."""
    logged = figures(folder)
    missing = [code for code in CODES if f"fc_code_{code}_mhz" not in logged]
    if missing:
        raise RunError(f"{folder}: no cut-off for code {', '.join(map(str, missing))}")
    errors = [100 * (logged[f"fc_code_{code}_mhz"] / NOMINAL_MHZ - 1) for code in CODES]
    if min(errors) <= -100:
        raise RunError(f"{folder}: a code gave no cut-off")
    return list(CODES), errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the folder of make trim-curve (build/trim-curve), one sub-folder a corner")
    parser.add_argument("run", help='name of the run for the title (e.g. "make trim-curve of 1a2b3c4")')
    parser.add_argument("--out", default=str(ROOT / "doc" / "trim.png"))
    args = parser.parse_args(argv)

    folders = sorted(Path(args.runs).glob("*/spec/trimcurve/*/"))
    if not folders:
        raise RunError(f"{args.runs}: no trimcurve run folders")

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for folder in folders:
        codes, errors = curve(folder)
        corner, settings = parse_point(folder.name)
        label = f"{corner}, {settings.get('temp', '?')} C, {settings.get('vdd', '?')} V"
        axes.plot(codes, errors, marker="o", markersize=3, color=COLOURS.get(corner), label=label)
    axes.axhspan(-3, 3, color="0.85", label="within 3%")
    axes.axvline(64, color="0.4", linestyle=":", linewidth=0.8, label="reset code")
    axes.set_xlabel("trim code")
    axes.set_ylabel("cut-off error against 8.0 MHz (%)")
    axes.set_xlim(0, 127)
    axes.set_title(f"Cut-off against the trim code, 8.0 MHz selected\n{args.run}, schematic, gyrator extracted",
                   fontsize=9)
    finish(figure, axes, args.out, "upper right")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"plot_trim: {error}")
