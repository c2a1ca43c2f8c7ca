"""Self-trim: the trim bank's capacitance against its code, and the logic harness's record."""

import math
import re
from dataclasses import dataclass, field

from .errors import MeasurementError

CODES = 128
RESET_CODE = 64

# band index of the trim logic and its harness, 7.5, 8.0 and 8.5 MHz
BAND_NAMES = ("7p5", "8p0", "8p5")


def _bank(bank):
    values = [float(value) for value in bank]
    if len(values) != CODES:
        raise MeasurementError(f"{len(values)} bank values where one for each of the {CODES} codes is expected")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasurementError("a bank value is negative or not finite")
    return values


def _node(node):
    node = float(node)
    if not math.isfinite(node) or node <= 0:
        raise MeasurementError(f"the node's value {node!r} is not a positive capacitance")
    return node


def bank_from_bits(measured):
    """The bank's capacitance at every code, from code 0 and each bit alone.

    Each bit is its own branch from the node to ground, a MIM in series with its switch, so
    its share does not depend on the other bits, and the bank at a code is the bank at code 0
    plus the share of every bit that is set. Codes measured beyond those (a check of that
    sum) give the largest difference from it, in the bank's units.
    """
    bits = [1 << bit for bit in range(CODES.bit_length() - 1)]
    missing = [code for code in [0, *bits] if code not in measured]
    if missing:
        raise MeasurementError(f"no bank value at code {', '.join(str(code) for code in missing)}")
    for code, value in measured.items():
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise MeasurementError(f"{code!r} is not a code")
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"the bank value at code {code} is negative or not finite")
    share = [measured[bit] - measured[0] for bit in bits]
    bank = [measured[0] + sum(value for index, value in enumerate(share) if code >> index & 1)
            for code in range(CODES)]
    checks = [abs(bank[code] - value) for code, value in measured.items()]
    return bank, max(checks)


def node_at_codes(node, bank):
    """The node's capacitance at every code, from its value at the reset code and the bank's."""
    node, bank = _node(node), _bank(bank)
    values = [node + value - bank[RESET_CODE] for value in bank]
    if min(values) <= 0:
        raise MeasurementError("the bank takes more capacitance away than the node holds")
    return values


def step_range_pct(node, bank):
    """Smallest and largest step of the bank from one code to the next, in % of the node.

    Each step is taken against the node at the lower of its two codes, where it moves the
    cut-off most. A step of zero or below means a code that is not monotonic.
    """
    values = node_at_codes(node, bank)
    steps = [100 * (values[code + 1] - values[code]) / values[code] for code in range(CODES - 1)]
    return min(steps), max(steps)


def oscillation_table(f_reset, nodes):
    """Oscillation frequency at every code, from the frequency at the reset code.

    Each of `nodes` is a pair (value at the reset code, bank capacitance at each code) of a
    node of the resonator, and the frequency goes as one over the geometric mean of their
    capacitances. With both nodes of an LC resonator given, that is 1 / sqrt(L C).
    """
    f_reset = float(f_reset)
    if not math.isfinite(f_reset) or f_reset <= 0:
        raise MeasurementError(f"the frequency at the reset code {f_reset!r} is not positive")
    if not nodes:
        raise MeasurementError("no node given for the oscillation")
    scale = [1.0] * CODES
    for node, bank in nodes:
        values = node_at_codes(node, bank)
        scale = [old * values[RESET_CODE] / value for old, value in zip(scale, values)]
    return [f_reset * value ** (1 / len(nodes)) for value in scale]


def anchored_table(measured, model):
    """Frequency at every code from the codes measured so far and a model table.

    A measured code keeps its own frequency. Any other code takes the model's ratio to the
    nearest measured code (the lower one on a tie).
    """
    model = [float(value) for value in model]
    if len(model) != CODES or not all(math.isfinite(value) and value > 0 for value in model):
        raise MeasurementError(f"the model table needs {CODES} positive frequencies")
    if not measured:
        raise MeasurementError("no measured code to anchor the table")
    for code, frequency in measured.items():
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise MeasurementError(f"{code!r} is not a code")
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasurementError(f"the frequency at code {code} is not positive")
    table = []
    for code in range(CODES):
        anchor = min(measured, key=lambda known: (abs(known - code), known))
        table.append(measured[anchor] * model[code] / model[anchor])
    return table


def period_lines(tables):
    """Oscillation periods in ns, a line each, band after band and code after code, for the harness."""
    if len(tables) != len(BAND_NAMES):
        raise MeasurementError(f"{len(tables)} band tables where {len(BAND_NAMES)} are expected")
    lines = []
    for table in tables:
        if len(table) != CODES or not all(math.isfinite(value) and value > 0 for value in table):
            raise MeasurementError(f"a band table needs {CODES} positive frequencies")
        lines += [f"{1e9 / value:.6f}" for value in table]
    return "\n".join(lines) + "\n"


# The harness's record

@dataclass
class TrimRecord:
    trimmed: bool
    codes: dict
    visits: dict = field(default_factory=dict)


_LINE = re.compile(r"^(visit|code|trimmed|done)\b(.*)$")


def _whole(text, what, line):
    if not re.fullmatch(r"[0-9]+", text):
        raise MeasurementError(f"line {line}: {what} {text!r} is not a whole number")
    return int(text)


def read_harness(text):
    """Codes, trimmed and the codes visited in each band, from the harness's printout.

    The record must end with "done" and hold one final code for every band. Lines that are
    none of the record's own are ignored (Icarus's notes).
    """
    trimmed = None
    codes, visits = {}, {name: [] for name in BAND_NAMES}
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        match = _LINE.match(line.strip())
        if match is None:
            continue
        if done:
            raise MeasurementError(f"line {number}: the record goes on after done")
        kind, fields = match.group(1), match.group(2).split()
        if kind == "done":
            done = True
            continue
        if kind == "trimmed":
            if len(fields) != 1 or fields[0] not in ("0", "1"):
                raise MeasurementError(f"line {number}: trimmed is {' '.join(fields)!r}, not 0 or 1")
            trimmed = fields[0] == "1"
            continue
        if len(fields) != 2:
            raise MeasurementError(f"line {number}: {kind} needs a band and a code")
        band = _whole(fields[0], "the band", number)
        code = _whole(fields[1], "the code", number)
        if band >= len(BAND_NAMES):
            raise MeasurementError(f"line {number}: band {band} is none of 0, 1 and 2")
        if code >= CODES:
            raise MeasurementError(f"line {number}: code {code} is above {CODES - 1}")
        name = BAND_NAMES[band]
        if kind == "code":
            if name in codes:
                raise MeasurementError(f"line {number}: a second final code for {name}")
            codes[name] = code
        elif code not in visits[name]:
            visits[name].append(code)
    if not done:
        raise MeasurementError("the record has no done line: the harness did not finish")
    if trimmed is None:
        raise MeasurementError("the record does not say whether the trim ended trimmed")
    missing = [name for name in BAND_NAMES if name not in codes]
    if missing:
        raise MeasurementError(f"no final code for {', '.join(missing)}")
    return TrimRecord(trimmed, codes, visits)
