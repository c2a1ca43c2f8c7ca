#!/usr/bin/env python3
"""aaf trim bench: the self-trim's codes from the RTL and the transistors' cut-off at them."""

import fcntl
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from aafmeas import MeasurementError, cutoff, oscillation, read_wrdata  # noqa: E402
from aafmeas.trim import (BAND_NAMES, RESET_CODE, anchored_table, bank_from_bits,  # noqa: E402
                          node_at_codes, oscillation_table, period_lines, read_harness,
                          step_range_pct)
from model import (BenchError, block_parameters, ladder_nodes, run_deck,  # noqa: E402
                   standard_cells)

BANDS = {"7p5": 7.5e6, "8p0": 8.0e6, "8p5": 8.5e6}

# bw1 and bw0 of each band
BAND_PINS = {"7p5": (0, 0), "8p0": (0, 1), "8p5": (1, 0)}

# the resonator in test mode: L3's node and C4
RESONATOR = ("x3", "n4")

MAX_ROUNDS = 8

printed = set()


def figure(name, value):
    printed.add(name)
    print(f"{name} = {value:.6g}", flush=True)


def failed(name, value, reason):
    print(f"{name} not measured: {str(reason).replace('=', ':')}")
    figure(name, value)


# ngspice runs, at most TRIM_SLOTS of them at once over every bench process that shares the
# folder TRIM_SLOT_DIR (make trim); one at a time otherwise

def slot_count():
    if not os.environ.get("TRIM_SLOT_DIR"):
        return 1
    count = os.environ.get("TRIM_SLOTS", "1")
    if not count.isdigit() or int(count) < 1:
        raise BenchError(f"TRIM_SLOTS={count} is not a count of ngspice runs")
    return int(count)


class Slot:
    """A slot for one ngspice run, handed out in the order in which they were asked for.

    Each request holds a lock on its own ticket file in the waiting folder while it waits, and
    only the lowest ticket takes a free slot. A ticket whose lock is free was left by a process
    that is gone, and is removed. Without the order, the points with the most runs waiting took
    nearly every slot and a point that started late waited for all of them.
    """

    def __enter__(self):
        self.handle = None
        folder = os.environ.get("TRIM_SLOT_DIR")
        if not folder:
            return self
        folder = Path(folder)
        waiting = folder / "waiting"
        waiting.mkdir(parents=True, exist_ok=True)

        # The ticket is locked before it appears under its name, so no other process can take it
        # for a stale one.
        claim = open(waiting / f"new-{os.getpid()}-{threading.get_ident()}", "w")
        fcntl.flock(claim, fcntl.LOCK_EX)
        ticket = waiting / f"{self.next_ticket(folder):012d}"
        os.rename(claim.name, ticket)
        try:
            while True:
                if self.first(waiting, ticket):
                    for index in range(slot_count()):
                        handle = open(folder / f"slot{index}", "w")
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            handle.close()
                            continue
                        self.handle = handle
                        return self
                time.sleep(0.5)
        finally:
            ticket.unlink(missing_ok=True)
            claim.close()

    def __exit__(self, *exc):
        if self.handle is not None:
            self.handle.close()

    @staticmethod
    def next_ticket(folder):
        with open(folder / "tickets", "a+") as counter:
            fcntl.flock(counter, fcntl.LOCK_EX)
            counter.seek(0)
            issued = int(counter.read() or 0)
            counter.seek(0)
            counter.truncate()
            counter.write(str(issued + 1))
        return issued

    @staticmethod
    def first(waiting, ticket):
        for other in sorted(waiting.glob("[0-9]*")):
            if other == ticket:
                return True
            try:
                with open(other) as held:
                    fcntl.flock(held, fcntl.LOCK_SH | fcntl.LOCK_NB)
                other.unlink(missing_ok=True)
            except BlockingIOError:
                return False
            except FileNotFoundError:
                continue
        return False


def simulate(template, name, folder, settings=None):
    """One deck in its own folder, with its own settings written beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (settings or {}).items():
        (folder / file_name).write_text(f"* written by benches/trim.py\n{text}")
    with Slot():
        run_deck(template, name, folder, standard_cells())


# Bank capacitance at every code and the nodes' values at the reset code

# codes of the bank deck: 0, each bit alone, and two that check that the bits add
BANK_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 63, 127)


def bank_lines(sizes):
    lines = ["* trim banks of x3 and n4, sized from aaf_core by benches/trim.py"]
    for node in RESONATOR:
        for code in BANK_CODES:
            name = f"{node}_{code}"
            bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(6, -1, -1))
            lines += [
                f"vtb_{name} tb_{name}p cm dc 0 ac 0.5",
                f"etb_{name} tb_{name}n cm tb_{name}p cm -1",
                f"xtb_{name} tb_{name}p tb_{name}n 0 0 {bits} 0 capbank {sizes[node]}",
            ]
    return "\n".join(lines) + "\n"


def banks(run):
    """Each resonator node's value at the reset code in each band, and its bank at every code."""
    sizes = ladder_nodes(ROOT / "netlist" / "aaf_core.spice")[0]
    folder = run / "banks"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim_banks.spice").write_text(bank_lines(sizes))
    simulate("benches/trim_banks.sp", "trim_banks", folder)
    table = read_wrdata(folder / "trim_banks.txt")
    if table.data.shape != (len(BANK_CODES), 4) or list(table.scale) != list(BANK_CODES):
        raise BenchError(f"trim_banks.txt: codes {list(table.scale)} where {list(BANK_CODES)} are expected")
    bank, worst = {}, 0.0
    for node, column in zip(RESONATOR, (1, 3)):
        bank[node], check = bank_from_bits(dict(zip(BANK_CODES, table.column(column))))
        worst = max(worst, check)
    figure("trim_bits_add_ff", worst * 1e15)

    with Slot():
        values, _ = block_parameters(run)
    nodes = {}
    for node in RESONATOR:
        value = values[f"c_{node}"]
        nodes[node] = {"8p5": value, "8p0": value + values[f"ca_{node}"],
                       "7p5": value + values[f"ca_{node}"] + values[f"cb_{node}"]}
    return nodes, bank


def model_tables(f_reset, nodes, bank):
    return {band: oscillation_table(f_reset[band], [(nodes[node][band], bank[node]) for node in RESONATOR])
            for band in BAND_NAMES}


# Transistor runs

def response(path):
    table = read_wrdata(path)
    return table.scale, table.column(1)


def reset_testmode(run):
    """Untrimmed cut-off and oscillation of each band, from the tm bench's deck at the reset code."""
    folder = run / "tm"
    simulate("benches/tm.sp", "tm", folder)
    untrimmed, f_osc = {}, {}
    for band in BAND_NAMES:
        untrimmed[band] = cutoff(*response(folder / f"tm_ac_{band}.txt"))
        table = read_wrdata(folder / f"tm_osc_{band}.txt")
        f_osc[band] = oscillation(table.scale, table.column(3), 1e-6).frequency
    return untrimmed, f_osc


def trim_oscillations(run, codes):
    """Oscillation of each band at its own code, from one trim-mode run through the three bands."""
    folder = run / ("tm_" + "_".join(f"{codes[band]:03d}" for band in BAND_NAMES))
    simulate("benches/trim_tm.sp", "trim_tm", folder, {"trim_codes.spice": (
        f".param code={codes['8p0']}\n"
        f"vtrimcode_7p5 trimcode_7p5 0 dc {codes['7p5']}\n"
        f"vtrimcode_8p5 trimcode_8p5 0 dc {codes['8p5']}\n")})
    found = {}
    for band in BAND_NAMES:
        table = read_wrdata(folder / f"trim_tm_{band}.txt")
        found[band] = oscillation(table.scale, table.column(1), 1e-6).frequency
    return found


def band_cutoff(run, band, code):
    folder = run / f"ac_{band}_{code:03d}"
    bw1, bw0 = BAND_PINS[band]
    simulate("benches/trim_ac.sp", "trim_ac", folder, {"trim_point.spice": (
        f".param code={code} bw1_level={{{bw1}*vddd}} bw0_level={{{bw0}*vddd}}\n")})
    return cutoff(*response(folder / "trim_ac.txt"))


# The logic

def harness(run, tables):
    folder = run / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "periods.txt").write_text(period_lines([tables[band] for band in BAND_NAMES]))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "trim_tb", "-o", "trim_tb.vvp", *sources, str(ROOT / "benches" / "trim_tb.sv")],
        cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"the trim harness does not compile, see {folder / 'compile.log'}")
    ran = subprocess.run(["vvp", "-N", "trim_tb.vvp", "+table=periods.txt"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "harness.log").write_text(ran.stdout + ran.stderr)
    errors = [line for line in ran.stdout.splitlines() if line.startswith("error")]
    if ran.returncode != 0 or errors:
        raise BenchError(f"the trim harness stopped: {errors[0] if errors else f'exit {ran.returncode}'}")
    return read_harness(ran.stdout)


def reset_on_transistors(run, pool):
    """Untrimmed cut-off from the .ac and oscillation from the trim-mode run, at the reset code."""
    cutoffs = {band: pool.submit(band_cutoff, run, band, RESET_CODE) for band in BAND_NAMES}
    f_reset = trim_oscillations(run, {band: RESET_CODE for band in BAND_NAMES})
    return {band: job.result() for band, job in cutoffs.items()}, f_reset


def search_on_transistors(run, model, f_reset, pool):
    """Codes chosen by the logic when every code that it visits runs on the transistors.

    Each round lets the logic search on a table anchored at the codes measured so far, then
    measures the codes that it visited and had no measurement, one code of each band a run.
    The set of visited codes is closed, and every decision of the logic came from the
    transistors, when a round visits only measured codes.
    """
    measured = {band: {RESET_CODE: f_reset[band]} for band in BAND_NAMES}
    runs = 1
    for round_number in range(1, MAX_ROUNDS + 1):
        tables = {band: anchored_table(measured[band], model[band]) for band in BAND_NAMES}
        record = harness(run, tables)
        pending = {band: [code for code in record.visits[band] if code not in measured[band]]
                   for band in BAND_NAMES}
        count = max(len(codes) for codes in pending.values())
        if count == 0:
            return record, measured, runs, round_number

        # a band with fewer new codes than the others runs its last one again
        points = [{band: codes[min(index, len(codes) - 1)] if codes else RESET_CODE
                   for band, codes in pending.items()} for index in range(count)]
        for codes, found in zip(points, pool.map(lambda codes: trim_oscillations(run, codes), points)):
            for band, frequency in found.items():
                measured[band].setdefault(codes[band], frequency)
        runs += count
    raise BenchError(f"the visited codes were not closed after {MAX_ROUNDS} rounds")


def write_visits(run, record, measured, model):
    lines = ["band,code,visited,f_osc_hz,source"]
    for band in BAND_NAMES:
        for code in sorted(set(record.visits[band]) | set(measured[band])):
            source = "transistors" if code in measured[band] else "bank sizes"
            value = measured[band].get(code, model[band][code])
            lines.append(f"{band},{code},{int(code in record.visits[band])},{value:.6e},{source}")
    (run / "trim_visits.csv").write_text("\n".join(lines) + "\n")


def bench(run, transistors, pool):
    nodes, bank = banks(run)

    # monotonicity and step of the bank, against each node in each band
    steps = [step_range_pct(nodes[node][band], bank[node]) for node in RESONATOR for band in BAND_NAMES]
    figure("trim_step_min_pct", min(low for low, _ in steps))
    figure("trim_step_max_pct", max(high for _, high in steps))
    for node in RESONATOR:
        values = node_at_codes(nodes[node]["7p5"], bank[node])
        figure(f"{node}_range_7p5_low", values[0] / values[RESET_CODE])
        figure(f"{node}_range_7p5_high", values[-1] / values[RESET_CODE])

    untrimmed, f_reset = reset_on_transistors(run, pool) if transistors else reset_testmode(run)
    for band, nominal in BANDS.items():
        figure(f"fc_untrimmed_{band}_pct", 100 * (untrimmed[band] / nominal - 1))
        figure(f"f_osc_reset_{band}_mhz", f_reset[band] / 1e6)
    model = model_tables(f_reset, nodes, bank)

    if transistors:
        record, measured, runs, rounds = search_on_transistors(run, model, f_reset, pool)
        figure("transistor_runs", runs)
        figure("rounds", rounds)
    else:
        record, measured = harness(run, model), {band: {} for band in BAND_NAMES}
    write_visits(run, record, measured, model)
    figure("trimmed", int(record.trimmed))
    for band in BAND_NAMES:
        figure(f"code_{band}", record.codes[band])
        figure(f"visits_{band}", len(record.visits[band]))

    if not record.trimmed:
        for band in BAND_NAMES:
            failed(f"fc_trim_{band}_pct", -100, "the trim ended with trimmed low")
        return

    # the bank sizes' prediction at the final code, then the transistors
    jobs = {band: pool.submit(band_cutoff, run, band, record.codes[band]) for band in BAND_NAMES}
    for band, nominal in BANDS.items():
        code = record.codes[band]
        predicted = untrimmed[band] * model[band][code] / f_reset[band]
        figure(f"fc_predicted_{band}_pct", 100 * (predicted / nominal - 1))
        try:
            found = jobs[band].result()
        except MeasurementError as error:
            failed(f"fc_trim_{band}_pct", -100, error)
            continue
        figure(f"fc_trim_{band}_pct", 100 * (found / nominal - 1))


# With --transistors (make trim) every code that the logic visits runs on the transistors.
def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--transistors"]):
        raise BenchError("usage: trim.py [--transistors]")
    with ThreadPoolExecutor(max_workers=slot_count()) as pool:
        bench(Path(os.environ.get("SIGNOFF_DIR", ".")), arguments == ["--transistors"], pool)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        for band in BAND_NAMES:
            if f"fc_trim_{band}_pct" not in printed:
                failed(f"fc_trim_{band}_pct", -100, error)
        sys.exit(f"trim: {error}")
