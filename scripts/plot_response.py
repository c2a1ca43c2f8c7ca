#!/usr/bin/env python3
"""Plot the three bands' response with the spread over every ac run of one sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from aafmeas import MeasurementError, read_wrdata  # noqa: E402
from signoff_results import (BANDS, LIMITS, ROOT, RunError, finish, plot_arguments, point_folders,  # noqa: E402
                             point_label, read_config, typical_corner, typical_folder)

VIEWS = ["schematic", "schematic, gyrator extracted", "extracted layout", "model"]
COLOURS = {"7p5": "tab:blue", "8p0": "tab:orange", "8p5": "tab:green"}


def response(folder, band):
    table = read_wrdata(folder / f"ac_{band}.txt")
    return table.scale, table.column(1)


def main(argv=None):
    args = plot_arguments(__doc__, "ac", "response.png", VIEWS, argv)

    try:
        folders = point_folders(args.spec, "ac")
        typical = typical_folder(folders, *typical_corner(read_config(LIMITS)))
        others, lost = [], []
        for folder in folders:
            if folder != typical:
                complete = all((folder / f"ac_{band}.txt").is_file() for band in BANDS)
                (others if complete else lost).append(folder)

        # A run that stopped leaves no data, so it is left out of the spread and named.
        for folder in lost:
            print(f"plot_response.py: {folder} left out, it has no ac data", file=sys.stderr)

        figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        for band, nominal in BANDS.items():
            freq, level = response(typical, band)
            log_freq = np.log(freq)
            spread = []
            for folder in others:
                other_freq, other_level = response(folder, band)
                spread.append(np.interp(log_freq, np.log(other_freq), other_level))
            if spread:
                axes.fill_between(freq / 1e6, np.min(spread, axis=0), np.max(spread, axis=0),
                                  color=COLOURS[band], alpha=0.2, linewidth=0)
            axes.semilogx(freq / 1e6, level, color=COLOURS[band], linewidth=1.2, label=f"{nominal / 1e6:.1f} MHz")
    except (RunError, MeasurementError) as error:
        sys.exit(f"plot_response.py: {error}")

    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.set_xlim(1, 40)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"aaf response, {args.view}, {args.run}", fontsize=9)
    shaded = f"shaded: the other {len(others)} ac runs" + f", {len(lost)} without data left out" * bool(lost)
    axes.text(0.02, 0.04, f"lines: {point_label(typical.name)}\n{shaded}",
              transform=axes.transAxes, fontsize=7, va="bottom")
    finish(figure, axes, args.out, "upper right")


if __name__ == "__main__":
    main()
