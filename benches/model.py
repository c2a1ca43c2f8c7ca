#!/usr/bin/env python3
"""aaf model bench: block parameters, the Verilog-A model's cut-off and the transistors' own."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aafmeas import MeasurementError, cutoff, hd3_dbc, read_wrdata  # noqa: E402

BANDS = {"7p5": 7.5e6, "8p0": 8.0e6, "8p5": 8.5e6}
NODES = ["x1", "n2", "x3", "n4", "x5", "n6"]
PROBE_HZ = 8e6

# Bank select levels of each band: sa, sb
SELECTS = {"8p5": (0, 0), "8p0": (1, 0), "7p5": (1, 1)}

# Trim pins t6 to t0 at the reset code, 64
TRIM_RESET = "vdd 0 0 0 0 0 0"

# n4's test-mode cells sit in aaf_top, outside the ladder
TOP_LOADS = {"n4": ["test_cells"]}

class BenchError(Exception):
    pass


# Sizes and wire loads of the ladder's nodes, from aaf_core

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.lower())
    if match is None:
        raise BenchError(f"can't read the number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def node_of(net):
    name = net.lower()
    if name in ("outp", "outn"):
        return "n6"
    if name[-1:] in ("p", "n") and name[:-1] in NODES:
        return name[:-1]
    raise BenchError(f"aaf_core: {net} is no ladder node")


def ladder_nodes(core):
    """What loads each ladder node, from aaf_core's instance lines.

    Each node gets its capbank's sizes, its wire load a side, the count of unit outputs and
    inputs, and the ports of gyrators and isolation switches on it.
    """
    sizes, wires = {}, {node: 0.0 for node in NODES}
    units = {node: [0, 0] for node in NODES}
    blocks = {node: list(TOP_LOADS.get(node, [])) for node in NODES}
    for line in core.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        cell, nets = nets[-1], nets[:-1]
        if cell == "capbank":
            sizes[node_of(nets[0])] = " ".join(field for field in fields if "=" in field)
        elif cell == "cparasitic" and nets[0].lower().endswith("p"):
            value = re.search(r"\bC=(\S+)", line)
            if value is None:
                raise BenchError(f"aaf_core: {fields[0]} has no C=")
            wires[node_of(nets[0])] += spice_number(value.group(1))
        elif cell == "ota":
            # ip in op on: an input on the source's own inputs is the filter's, not a node's
            units[node_of(nets[2])][0] += 1
            if nets[0].lower() not in ("inp", "inn"):
                units[node_of(nets[0])][1] += 1
        elif cell == "gyrator":
            for port, net in zip("abx", nets[0:6:2]):
                blocks[node_of(net)].append(f"gyrator_{port}")
        elif cell == "isosw":
            blocks[node_of(nets[0])].append("iso")
    missing = [node for node in NODES if node not in sizes]
    if missing:
        raise BenchError(f"aaf_core: no capbank on {', '.join(missing)}")
    return sizes, wires, units, blocks


def capbank_lines(sizes):
    lines = ["* capacitor banks of the model bench, sized from aaf_core by benches/model.py"]
    for band, (select_a, select_b) in SELECTS.items():
        for node in NODES:
            name = f"{node}_{band}"
            lines += [
                f"vcb_{name} cb_{name}p cm dc 0 ac 0.5",
                f"ecb_{name} cb_{name}n cm cb_{name}p cm -1",
                f"xcb_{name} cb_{name}p cb_{name}n {'vdd' if select_a else '0'} "
                f"{'vdd' if select_b else '0'} {TRIM_RESET} 0 capbank {sizes[node]}",
            ]
    return "\n".join(lines) + "\n"


# ngspice

def absolute_include(line):
    """An .include of a project file, made absolute so that the deck runs from the run folder."""
    fields = line.split()
    if len(fields) == 2 and fields[0].lower() == ".include" and (ROOT / fields[1]).is_file():
        return f".include {ROOT / fields[1]}"
    return line


def run_deck(template, name, run, extra=()):
    """The template's body behind the sign-off header and cell netlist, run once."""
    body = [absolute_include(line) for line in (ROOT / template).read_text().splitlines()]
    deck = run / f"{name}.sp"
    deck.write_text("\n".join([
        body[0],
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *extra,
        *body[1:],
        "",
    ]))
    log = run / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = re.search(r"^.*(error|timestep too small|singular matrix|aborted).*$", text, re.I | re.M)
    if result.returncode != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit {result.returncode}"
        raise BenchError(f"ngspice on {deck.name}: {reason}")


def complex_row(path, count):
    """One frequency of wrdata's complex vectors: real and imaginary part of each."""
    data = read_wrdata(path).data
    if data.shape != (1, 1 + 2 * count):
        raise BenchError(f"{path.name}: {data.shape} values where (1, {1 + 2 * count}) are expected")
    return [complex(data[0, 1 + 2 * index], data[0, 2 + 2 * index]) for index in range(count)]


# Parameters from the block decks

def parameters(run, wires, units, blocks):
    omega = 2 * math.pi * PROBE_HZ

    # Every probe drives 0.5 V a side, so a side's admittance is twice its current.
    def side(current):
        return 2 * current.real, 2 * current.imag / omega

    # the driven probes' currents flow out of the source into the block; gop and gon's into it
    names = ["in", "op", "on", "out", "gyrator_a", "gyrator_b", "gyrator_x", "iso", "test_cells"]
    probe = dict(zip(names, complex_row(run / "model_y.txt", len(names))))
    probe = {name: value if name in ("op", "on") else -value for name, value in probe.items()}
    banks = [-value for value in complex_row(run / "model_banks.txt", len(NODES) * len(SELECTS))]
    bank = {band: {node: side(banks[row * len(NODES) + column])[1] for column, node in enumerate(NODES)}
            for row, band in enumerate(SELECTS)}

    # unit: differential transconductance, output conductance and capacitance a side
    gm = -(probe["op"] - probe["on"]).real
    go, cout = side(probe["out"])
    cin = side(probe["in"])[1]

    loads = {name: side(probe[name]) for name in names[4:]}
    values = {"gm": gm, "go": go, "gcm": gm, "cin": 2 * cin}
    for node in NODES:
        outputs, inputs = units[node]
        fixed = bank["8p5"][node] + outputs * cout + inputs * cin + wires[node]
        fixed += sum(loads[name][1] for name in blocks[node])
        values[f"c_{node}"] = fixed
        values[f"ca_{node}"] = bank["8p0"][node] - bank["8p5"][node]
        values[f"cb_{node}"] = bank["7p5"][node] - bank["8p0"][node]
    return values, loads


def nonlinearity(run):
    """Third-order terms of the unit relative to gm, from a fit of its output current.

    The fit carries the two charging currents as terms of their own, so that they don't leak
    into the static ones.
    """
    table = read_wrdata(run / "model_unit.txt")
    if table.data.shape[1] != 5:
        raise BenchError("model_unit.txt: two voltages and two currents expected")
    time, vi, vo = table.scale, table.column(1), table.column(2)
    current = -(table.column(3) - table.column(4))
    terms = np.column_stack([vi, vo, np.gradient(vi, time), np.gradient(vo, time),
                             vi ** 3, vi ** 2 * vo, vi * vo ** 2, vo ** 3])
    fit, *_ = np.linalg.lstsq(terms, current, rcond=None)
    return {"a3": fit[4] / fit[0], "a21": fit[5] / fit[0], "a12": fit[6] / fit[0], "a03": fit[7] / fit[0]}


def response(path):
    table = read_wrdata(path)
    return table.scale, table.column(1)


def block_parameters(run):
    """The model's parameters from the block deck, written for the model's decks."""
    sizes, wires, units, blocks = ladder_nodes(ROOT / "netlist" / "aaf_core.spice")
    (run / "model_capbanks.spice").write_text(capbank_lines(sizes))
    run_deck("benches/model_blocks.sp", "model_blocks", run)
    return parameters(run, wires, units, blocks)


def write_parameters(run, values):
    (run / "model_parameters.spice").write_text(
        "* parameters of the aaf model at this corner, from the block decks by benches/model.py\n"
        ".model aaf_model aaf\n"
        + "".join(f"+ {name}={value:.6e}\n" for name, value in values.items()))


def figure(name, value):
    print(f"{name} = {value:.6g}")


# The standard cells of the logic and of the fixture's logic-pin buffers, which the cell netlist
# leaves out
def standard_cells():
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [f".include {cells}"]


def bench(run):
    values, loads = block_parameters(run)
    write_parameters(run, values)
    figure("unit_gm_us", values["gm"] * 1e6)
    figure("unit_go_us", values["go"] * 1e6)
    for name, (conductance, capacitance) in loads.items():
        figure(f"{name}_ff", capacitance * 1e15)
        figure(f"{name}_g_us", conductance * 1e6)

    # the model and the transistors, each band
    run_deck("benches/model_ac.sp", "model_ac", run, standard_cells())
    run_deck("benches/ac.sp", "transistor_ac", run, standard_cells())
    for band in BANDS:
        model = cutoff(*response(run / f"model_ac_{band}.txt"))
        transistors = cutoff(*response(run / f"ac_{band}.txt"))
        figure(f"fc_model_{band}_mhz", model / 1e6)
        figure(f"fc_transistors_{band}_mhz", transistors / 1e6)
        figure(f"model_err_{band}_pct", 100 * (model / transistors - 1))


# Records: HD3 against amplitude, response and group delay, from the model

AMPLITUDES_MVPP = [50, 100, 200, 400, 600, 800]
BAND_LEVELS = {"7p5": (0, 0), "8p0": (0, 1), "8p5": (1, 0)}


def records(run):
    values, _ = block_parameters(run)
    run_deck("benches/model_unit.sp", "model_unit", run)
    values.update(nonlinearity(run))
    write_parameters(run, values)
    for name in ("a3", "a21", "a12", "a03"):
        figure(f"unit_{name}_per_v2", values[name])

    # HD3 at 2 MHz, amplitude as peak to peak of the differential input
    lines = ["band,amplitude_mvpp,hd3_dbc"]
    for band, (bw1, bw0) in BAND_LEVELS.items():
        for amplitude in AMPLITUDES_MVPP:
            (run / "model_hd3_point.spice").write_text(
                f".param sig_amp={amplitude / 4000:g} bw1_level={{{bw1}*vddd}} bw0_level={{{bw0}*vddd}}\n")
            run_deck("benches/model_hd3.sp", f"model_hd3_{band}_{amplitude}", run, standard_cells())
            table = read_wrdata(run / "model_hd3_out.txt")
            found = hd3_dbc(table.scale, table.column(1), 2e6, 4)
            lines.append(f"{band},{amplitude},{found:.2f}")
            figure(f"hd3_model_{band}_{amplitude}mvpp_dbc", found)
    (run / "records_hd3.csv").write_text("\n".join(lines) + "\n")

    # the transistors at the hd3 bench's own point, for comparison
    run_deck("benches/hd3.sp", "transistor_hd3", run, standard_cells())
    table = read_wrdata(run / "hd3_out.txt")
    figure("hd3_transistors_8p5_200mvpp_dbc", hd3_dbc(table.scale, table.column(1), 2e6, 4))

    # response and group delay
    run_deck("benches/model_delay.sp", "model_delay", run, standard_cells())
    lines = ["band,frequency_hz,gain_db,group_delay_ns"]
    for band in BANDS:
        table = read_wrdata(run / f"model_delay_{band}.txt")
        if table.data.shape[1] != 3:
            raise BenchError(f"model_delay_{band}.txt: a complex column expected")
        frequency = table.scale
        gain = table.column(1) + 1j * table.column(2)
        phase = np.unwrap(np.angle(gain))
        delay = -np.gradient(phase, 2 * np.pi * frequency)
        level = 20 * np.log10(np.abs(gain))
        found = cutoff(frequency, level)
        passband = frequency <= found
        figure(f"gd_dc_{band}_ns", delay[0] * 1e9)
        figure(f"gd_peak_{band}_ns", delay[passband].max() * 1e9)
        figure(f"fc_model_{band}_mhz", found / 1e6)
        lines += [f"{band},{f:.6g},{g:.4f},{d * 1e9:.4f}" for f, g, d in zip(frequency, level, delay)]
    (run / "records_response.csv").write_text("\n".join(lines) + "\n")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    if sys.argv[1:] == ["--records"]:
        records(run)
    elif sys.argv[1:]:
        raise BenchError("usage: model.py [--records]")
    else:
        bench(run)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
