#!/usr/bin/env python3
"""Plot the test-mode estimate of the cut-off against the measured one over one sign-off run's tm grid."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from aafmeas import MeasurementError, cutoff, read_wrdata  # noqa: E402
from aafmeas.testmode import TEST_RATIO  # noqa: E402
from signoff_results import BANDS, ROOT, RunError, figures, finish, limit_of, plot_arguments, point_folders  # noqa: E402

VIEWS = ["schematic", "schematic, gyrator extracted", "extracted layout", "model"]
COLOURS = {"7p5": "tab:blue", "8p0": "tab:orange", "8p5": "tab:green"}


def points(spec):
    """(band, measured fc, estimate) in Hz for every tm run and band, and what was left out."""
    found, lost = [], []
    for folder in point_folders(spec, "tm"):
        logged = figures(folder)
        for band in BANDS:
            name = f"f_osc_{band}_mhz"
            try:
                if name not in logged:
                    raise MeasurementError(f"post.log has no {name}")
                table = read_wrdata(folder / f"tm_ac_{band}.txt")
                measured = cutoff(table.scale, table.column(1))
            except MeasurementError as error:
                lost.append(f"{folder.name} {band}: {error}")
                continue
            found.append((band, measured, logged[name] * 1e6 * TEST_RATIO))
    return found, lost


def main(argv=None):
    args = plot_arguments(__doc__, "tm", "testmode.png", VIEWS, argv)

    try:
        low, high = limit_of("testmode_8p0")
        found, lost = points(args.spec)
        if not found:
            raise RunError(f"{args.spec}: no tm run gives both figures")
    except RunError as error:
        sys.exit(f"plot_testmode.py: {error}")
    for reason in lost:
        print(f"plot_testmode.py: left out {reason}", file=sys.stderr)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    measured = np.array([fc for _, fc, _ in found]) / 1e6
    span = np.array([measured.min() * 0.95, measured.max() * 1.05])
    axes.plot(span, span, color="grey", linewidth=0.8)
    axes.plot(span, span * (1 + high / 100), color="grey", linewidth=0.6, linestyle="--", label=f"{low:g} and +{high:g}%")
    axes.plot(span, span * (1 + low / 100), color="grey", linewidth=0.6, linestyle="--")
    for band, nominal in BANDS.items():
        mine = [(fc / 1e6, estimate / 1e6) for name, fc, estimate in found if name == band]
        if mine:
            x, y = zip(*mine)
            axes.plot(x, y, "o", markersize=3.5, color=COLOURS[band], label=f"{nominal / 1e6:.1f} MHz selected")

    axes.set_xlim(*span)
    axes.set_ylim(*span)
    axes.set_xlabel("measured cut-off (MHz)")
    axes.set_ylabel(f"f_osc x {TEST_RATIO} (MHz)")
    axes.set_title(f"aaf test-mode estimate, {args.view}, {args.run}", fontsize=9)
    note = f"{len(found)} band points from the tm runs" + f", {len(lost)} without a figure left out" * bool(lost)
    axes.text(0.98, 0.04, note, transform=axes.transAxes, fontsize=7, ha="right", va="bottom")
    finish(figure, axes, args.out, "upper left")


if __name__ == "__main__":
    main()
