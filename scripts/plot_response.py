#!/usr/bin/env python3
"""Plot the three bands' responses from one ac run folder into doc/response.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aafmeas import read_wrdata  # noqa: E402

run = Path(sys.argv[1])
label = sys.argv[2] if len(sys.argv) > 2 else run.name
output = Path(sys.argv[3]) if len(sys.argv) > 3 else Path("doc/response.png")

figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for band, text in (("7p5", "7.5 MHz"), ("8p0", "8.0 MHz"), ("8p5", "8.5 MHz")):
    table = read_wrdata(run / f"ac_{band}.txt")
    axes.semilogx(table.scale / 1e6, table.column(1), label=text)
axes.axhline(-3, color="grey", linewidth=0.5)
axes.set_xlim(0.1, 40)
axes.set_ylim(-80, 5)
axes.set_xlabel("frequency (MHz)")
axes.set_ylabel("differential gain (dB)")
axes.set_title(f"aaf response, schematic, {label}", fontsize=9)
axes.grid(True, which="both", linewidth=0.3)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(output)
