#!/usr/bin/env python3
"""Figures of the aaf benches, from the files that their decks write into the run folder."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aafmeas import (  # noqa: E402
    MeasurementError, attenuation, cutoff, hd3_dbc, margins, oscillation, read_injection_runs, read_wrdata,
    settle_time,
)
from aafmeas.testmode import TEST_RATIO  # noqa: E402

BANDS = {"7p5": 7.5e6, "8p0": 8.0e6, "8p5": 8.5e6}
RUN = Path(os.environ.get("SIGNOFF_DIR", "."))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def failed(name, value, reason):
    print(f"{name} not measured: {str(reason).replace('=', ':')}")
    print(f"{name} = {value:.6g}")


def response(name):
    table = read_wrdata(RUN / name)
    return table.scale, table.column(1)


def logged(name):
    """A scalar that the deck printed into its own log."""
    text = (RUN / "run.log").read_text(errors="replace")
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise MeasurementError(f"run.log has no line '{name} = ...'")
    return float(found[-1])


# Benches

def ac():
    for band, nominal in BANDS.items():
        try:
            freq, level = response(f"ac_{band}.txt")
            found = cutoff(freq, level)
            stop = attenuation(freq, level, 2 * found)
        except (MeasurementError, OSError) as error:
            failed(f"fc_err_{band}_pct", -100, error)
            failed(f"atten_2fc_{band}_db", 0, error)
            continue
        figure(f"fc_err_{band}_pct", 100 * (found / nominal - 1))
        figure(f"atten_2fc_{band}_db", stop)


def drift():
    for band in BANDS:
        try:
            found = {temp: cutoff(*response(f"drift_{band}_t{temp}")) for temp in ("-40", "27", "85")}
        except (MeasurementError, OSError) as error:
            failed(f"drift_{band}_pct", 100, error)
            continue
        figure(f"drift_{band}_pct", 100 * (max(found.values()) - min(found.values())) / found["27"])


def hd3():
    try:
        table = read_wrdata(RUN / "hd3_out.txt")
        figure("hd3_dbc", hd3_dbc(table.scale, table.column(1), 2e6, 4))
    except (MeasurementError, OSError) as error:
        failed("hd3_dbc", 0, error)


def startup():
    # The final value is the operating point's, and that point must filter near its cut-off.
    try:
        operating = logged("vt_operating")
        found = cutoff(*response("startup_ac.txt"))
        if abs(found / BANDS["8p5"] - 1) > 0.2:
            raise MeasurementError(f"the operating point filters at {found / 1e6:.3f} MHz, not near 8.5 MHz")
        table = read_wrdata(RUN / "startup_vt.txt")
        time, rail = table.scale, table.column(1)
        if abs(rail[-1] / operating - 1) > 0.01:
            raise MeasurementError(f"the rail ends at {rail[-1]:.4f} V, not within 1% of {operating:.4f} V")
        figure("rail_settle_us", settle_time(time, rail, 0.0, 0.01, final=operating) * 1e6)
    except (MeasurementError, OSError) as error:
        failed("rail_settle_us", 1e6, error)


def cmstep():
    # slowest node to settle within 1 mV of its own final common mode, from the step
    try:
        table = read_wrdata(RUN / "cmstep_nodes.txt")
        times = [settle_time(table.scale, table.column(column), 1e-6, 1e-3, absolute=True)
                 for column in range(1, table.data.shape[1], 2)]
        figure("cm_settle_ns", max(times) * 1e9)
    except (MeasurementError, OSError) as error:
        failed("cm_settle_ns", 1e6, error)


def stab():
    # voltage run: v(amp) and v(gate); current run: i(vinject)
    try:
        freq, loop = read_injection_runs(RUN / "stab_voltage.txt", RUN / "stab_current.txt")
        found = margins(freq, loop)
    except (MeasurementError, OSError) as error:
        failed("loop_pm_deg", -180, error)
        return
    figure("loop_pm_deg", found.phase_margin_deg)
    figure("unity_hz", found.unity_hz)
    figure("dc_gain_db", found.dc_gain_db)
    if found.gain_margin_db is None:
        print(f"gain_margin_db not measured: the phase never reaches -180 deg up to {freq[-1]:.4g} Hz")
    else:
        figure("gain_margin_db", found.gain_margin_db)


def tm():
    amplitudes = []
    for band in BANDS:
        try:
            found = cutoff(*response(f"tm_ac_{band}.txt"))
            table = read_wrdata(RUN / f"tm_osc_{band}.txt")
            time, swing, tout, kick = table.scale, table.column(1), table.column(3), table.column(5)
            end = time[-1]

            # The oscillation must grow from the kick to its own level: the peak in the quarter
            # microsecond after the kick ends against the peak in the last microsecond.
            kicked = time[kick > 0.5 * kick.max()]
            if kick.max() < 1.0 or len(kicked) == 0:
                raise MeasurementError("the kick never came")
            after = (time >= kicked[-1]) & (time <= kicked[-1] + 0.25e-6)
            start_peak = max(abs(swing[after]))
            steady_peak = max(abs(swing[time >= end - 1e-6]))

            # A band entered while the oscillation runs must hold its level over the counted
            # microsecond, or it is a ring that decays: last quarter against the first.
            first_peak = max(abs(swing[(time >= end - 1e-6) & (time <= end - 0.75e-6)]))
            last_peak = max(abs(swing[time >= end - 0.25e-6]))
            grown = steady_peak > 1.2 * start_peak and last_peak >= 0.9 * first_peak
            amplitudes.append(steady_peak if grown else 0.0)

            # the last microsecond, where the amplitude is taken too: four periods or more
            counted = oscillation(time, tout, 1e-6)
            figure(f"f_osc_{band}_mhz", counted.frequency / 1e6)
            figure(f"tm_err_{band}_pct", 100 * (counted.frequency * TEST_RATIO / found - 1))
        except (MeasurementError, OSError, ValueError) as error:
            failed(f"tm_err_{band}_pct", 100, error)
            amplitudes.append(0.0)
    figure("osc_amp_mv", min(amplitudes) * 1e3)


TRIM_CURVE_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)


def trimcurve():
    for code in TRIM_CURVE_CODES:
        try:
            figure(f"fc_code_{code}_mhz", cutoff(*response(f"trimcurve_{code}.txt")) / 1e6)
        except (MeasurementError, OSError) as error:
            failed(f"fc_code_{code}_mhz", 0, error)


if __name__ == "__main__":
    benches = {"ac": ac, "drift": drift, "hd3": hd3, "startup": startup, "stab": stab, "cmstep": cmstep, "tm": tm,
               "trimcurve": trimcurve}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {'|'.join(benches)}")
    benches[sys.argv[1]]()
