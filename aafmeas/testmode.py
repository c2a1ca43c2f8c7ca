"""Test mode: the fixed ratio and the tester's count of tout turned into the cut-off."""

import math
import re
from dataclasses import dataclass

from .errors import MeasurementError

# fc / f_osc on the typical schematic at 8.0 MHz (tt, 3.3 V, 27 C), fc from the tm bench's .ac
# and f_osc counted on tout, then fixed for the product. The oscillation was run to convergence
# for this: gear at reltol 1e-5 gave 1.9378 and the trapezoidal rule at reltol 1e-4 gave 1.9370.
# The ideal ladder gives g3 = 1.9319. The rest comes from the nodes' residual loss and
# parasitics, which the oscillator and the filter see differently.
TEST_RATIO = 1.9374

# nominal cut-off of each bw[1:0] code, in Hz
BANDS = {0: 7.5e6, 1: 8.0e6, 2: 8.5e6, 3: 8.5e6}

_WHOLE = re.compile(r"[+-]?[0-9]+")


@dataclass
class Estimate:
    count: int
    gate: float
    f_osc: float
    fc: float
    resolution: float
    nominal: float
    code: object
    assumed: bool

    @property
    def deviation_pct(self):
        return 100.0 * (self.fc / self.nominal - 1.0)


def edge_count(count):
    """A count of tout edges, from an int or from the tester's text."""
    if isinstance(count, str) and _WHOLE.fullmatch(count.strip()):
        count = int(count)
    if isinstance(count, bool) or not isinstance(count, int):
        raise MeasurementError(f"the count {count!r} is not a whole number of edges")
    if count < 0:
        raise MeasurementError(f"the count {count} is negative")
    if count == 0:
        raise MeasurementError("a count of 0 edges means that tout did not oscillate in the gate")
    return count


def gate_time(gate):
    """A gate time in seconds, from a number or from text."""
    try:
        value = float(gate)
    except (TypeError, ValueError):
        raise MeasurementError(f"the gate time {gate!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"the gate time {gate!r} is not a positive time")
    return value


def cutoff_from_count(count, gate):
    """Cut-off in Hz from the rising edges of tout counted over `gate` seconds.

    One rising edge is one period, so f_osc = count / gate and fc = f_osc * TEST_RATIO.
    """
    return edge_count(count) / gate_time(gate) * TEST_RATIO


def estimate(count, gate, code=None, nominal=None):
    """The cut-off with the band it is compared with.

    The band is the bw[1:0] code or the nominal cut-off in Hz where one is given, else the
    nominal nearest to the estimate, which is then marked as assumed.
    """
    count = edge_count(count)
    gate = gate_time(gate)
    fc = cutoff_from_count(count, gate)

    if code is not None and nominal is not None:
        raise MeasurementError("give the band as a bw code or as a nominal, not both")
    if code is not None:
        if isinstance(code, str):
            code = code.strip()
            code = int(code) if code.isdigit() else code
        if isinstance(code, bool) or code not in BANDS:
            raise MeasurementError(f"the bw code {code!r} is not one of 0, 1, 2 and 3")
        nominal = BANDS[code]
    elif nominal is not None:
        try:
            nominal = float(nominal)
        except (TypeError, ValueError):
            raise MeasurementError(f"the nominal {nominal!r} is not a number") from None
        matching = [band for band in BANDS.values() if abs(nominal - band) <= 1e3]
        if not matching:
            raise MeasurementError(f"{nominal / 1e6:g} MHz is not a nominal cut-off (7.5, 8.0 or 8.5 MHz)")
        nominal = matching[0]

    assumed = code is None and nominal is None
    if assumed:
        nominal = min(BANDS.values(), key=lambda band: abs(fc - band))
    return Estimate(count, gate, fc / TEST_RATIO, fc, TEST_RATIO / gate, nominal, code, assumed)
