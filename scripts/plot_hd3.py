#!/usr/bin/env python3
"""Plot HD3 against input amplitude in each band from the model's records (band,amplitude_mvpp,hd3_dbc)."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from signoff_results import ROOT, RunError, finish, limit_of, read_table  # noqa: E402

COLOURS = {7.5: "tab:blue", 8.0: "tab:orange", 8.5: "tab:green"}

# amplitude of the specification's HD3 row
SPEC_AMPLITUDE_MVPP = 200


def band_mhz(text):
    """7.5 from '7p5', '7.5' or '7.5 MHz'."""
    try:
        value = float(text.lower().replace("mhz", "").replace("p", ".").strip())
    except ValueError:
        raise RunError(f"band {text!r} is not a cut-off in MHz") from None
    if value not in COLOURS:
        raise RunError(f"band {text!r} is not 7.5, 8.0 or 8.5 MHz")
    return value


def read_records(path):
    path = Path(path)
    bands = {}
    for number, line in read_table(path, ["band", "amplitude_mvpp", "hd3_dbc"]):
        try:
            amplitude, hd3 = float(line[1]), float(line[2])
        except ValueError:
            raise RunError(f"{path}, line {number}: not a number") from None
        if not (math.isfinite(amplitude) and math.isfinite(hd3)) or amplitude <= 0:
            raise RunError(f"{path}, line {number}: the amplitude must be positive and both figures finite")
        bands.setdefault(band_mhz(line[0]), []).append((amplitude, hd3))
    if not bands:
        raise RunError(f"{path}: no records")
    return {band: sorted(records) for band, records in sorted(bands.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", help="CSV with the columns band,amplitude_mvpp,hd3_dbc")
    parser.add_argument("run", help="name of the run of the model's records, for the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "hd3.png"))
    parser.add_argument("--transistors", type=float, metavar="DBC",
                        help="the transistors' HD3 at 200 mVpp with 8.5 MHz selected, from the same run, as a marker")
    args = parser.parse_args(argv)

    try:
        limit = limit_of("hd3")[1]
        stretch = limit_of("hd3_stretch")[1]
        bands = read_records(args.records)
    except RunError as error:
        sys.exit(f"plot_hd3.py: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band, records in bands.items():
        amplitude, hd3 = zip(*records)
        axes.semilogx(amplitude, hd3, "o-", markersize=3, linewidth=1.2, color=COLOURS[band], label=f"{band:.1f} MHz selected")
    if args.transistors is not None:
        axes.plot([SPEC_AMPLITUDE_MVPP], [args.transistors], "s", color=COLOURS[8.5], markerfacecolor="none",
                  markersize=6, label=f"transistors, 8.5 MHz: {args.transistors:.1f} dBc")
    axes.plot([SPEC_AMPLITUDE_MVPP], [limit], "kv", markersize=6, label=f"limit {limit:g} dBc at {SPEC_AMPLITUDE_MVPP} mVpp")
    axes.plot([SPEC_AMPLITUDE_MVPP], [stretch], "v", color="grey", markersize=6, label=f"stretch goal {stretch:g} dBc")
    axes.xaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("input amplitude, differential (mVpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title(f"aaf HD3 against input amplitude, from the model, {args.run}", fontsize=9)
    finish(figure, axes, args.out, "lower right")


if __name__ == "__main__":
    main()
