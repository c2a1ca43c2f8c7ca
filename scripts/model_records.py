#!/usr/bin/env python3
"""Write doc/model_records.md and doc/hd3.png from the folder of one `make model-records` run."""

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BANDS = {"7p5": "7.5", "8p0": "8.0", "8p5": "8.5"}


def figures(folder):
    """What the records bench printed, from the line that signoff sim gives for its point."""
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = float(value)
    if not found:
        raise SystemExit(f"model_records.py: {folder / 'command.log'} holds no figures")
    return found


def main(folder, run):
    folder = Path(folder)
    found = figures(folder)
    with open(folder / "records_hd3.csv") as stream:
        hd3 = list(csv.DictReader(stream))
    amplitudes = sorted({int(row["amplitude_mvpp"]) for row in hd3})

    lines = [
        "# Records from the model",
        "",
        "These figures come from the Verilog-A model (model/aaf.va) with its parameters taken from the block",
        f"decks at tt, 3.3 V and 27 C, in {run}. They are written by `scripts/model_records.py` from that run.",
        "",
        "## HD3 against input amplitude",
        "",
        "Third harmonic of a 2 MHz differential input, in dBc, for the input's differential peak-to-peak",
        "amplitude.",
        "",
        "| band | " + " | ".join(f"{amplitude} mVpp" for amplitude in amplitudes) + " |",
        "|---|" + "---|" * len(amplitudes),
    ]
    for band, label in BANDS.items():
        cells = [row["hd3_dbc"] for amplitude in amplitudes for row in hd3
                 if row["band"] == band and int(row["amplitude_mvpp"]) == amplitude]
        lines.append(f"| {label} MHz | " + " | ".join(cells) + " |")
    model_point = found["hd3_model_8p5_200mvpp_dbc"]
    transistor_point = found["hd3_transistors_8p5_200mvpp_dbc"]
    lines += [
        "",
        f"At the hd3 bench's own point (200 mVpp, 8.5 MHz selected) the same run gives {transistor_point:.1f} dBc",
        f"on the transistors against {model_point:.1f} dBc from the model, so the model reads",
        f"{model_point - transistor_point:.1f} dB high there. Its third-order terms are a static fit of one",
        "unit's output current against its differential input and output, with the common mode held at",
        "vcm, and they give more distortion than the whole ladder shows. The two were compared at this",
        "point only. The HD3 figures of the specification's rows come from the transistors.",
        "",
        "![HD3 against amplitude, from the model](hd3.png)",
        "",
        "## Response and group delay",
        "",
        "| band | cut-off | group delay at dc | greatest group delay below the cut-off |",
        "|---|---|---|---|",
    ]
    for band, label in BANDS.items():
        lines.append(f"| {label} MHz | {found[f'fc_model_{band}_mhz']:.3f} MHz | {found[f'gd_dc_{band}_ns']:.1f} ns "
                     f"| {found[f'gd_peak_{band}_ns']:.1f} ns |")
    lines += [
        "",
        "The whole response with its group delay, 10 kHz to 100 MHz at 400 points a decade, is in",
        "records_response.csv of the run folder, which is not committed.",
        "",
    ]
    (ROOT / "doc" / "model_records.md").write_text("\n".join(lines))
    subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_hd3.py"), str(folder / "records_hd3.csv"), run,
                    "--transistors", f"{transistor_point}", "--out", str(ROOT / "doc" / "hd3.png")], check=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_records.py RUN_FOLDER RUN_NAME")
    main(*sys.argv[1:])
