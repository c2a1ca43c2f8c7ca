import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import WrdataError


@dataclass
class Table:
    path: str
    data: np.ndarray
    names: list

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, index):
        if not 0 <= index < self.data.shape[1]:
            raise WrdataError(
                self.path,
                f"column {index} asked for, the file has columns 0 to {self.data.shape[1] - 1}",
            )
        return self.data[:, index]


def _number(token):
    try:
        value = float(token)
    except ValueError:
        return None
    return value


def read_wrdata(path, columns=None):
    """Read the text that ngspice's wrdata writes.

    Every line must hold the same number of columns (exactly `columns` when it is
    given). A first line of vector names, as written under wr_vecnames, is kept
    in Table.names. Column 0 is the scale (time or frequency).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WrdataError(path, "no such file") from None
    except OSError as error:
        raise WrdataError(path, f"can't be read ({error.strerror})") from None

    names = []
    rows = []
    width = columns
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_number(token) for token in tokens]

        # vector names
        if not rows and not names and all(value is None for value in values):
            names = tokens
            if width is not None and len(names) != width:
                raise WrdataError(path, f"{len(names)} names where {width} columns are expected", number)
            width = len(names)
            continue

        bad = [token for token, value in zip(tokens, values) if value is None or not math.isfinite(value)]
        if bad:
            raise WrdataError(path, f"not a finite number: {bad[0]!r}", number)
        if width is None:
            width = len(values)
        if len(values) != width:
            raise WrdataError(path, f"{len(values)} columns where {width} are expected", number)
        rows.append(values)

    if not rows:
        raise WrdataError(path, "no data")
    if width < 2:
        raise WrdataError(path, "a scale column and at least one value column are needed")
    return Table(str(path), np.array(rows, dtype=float), names)
