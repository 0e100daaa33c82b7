"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """ngspice's output is missing, garbled or does not hold what a figure needs."""


def read_blocks(path):
    """Each block of a wrdata file as {name: real or complex array}.

    A complex vector is written as two columns under the same name, real part first.
    With appendwrite set, every run adds a block that starts with its own header line.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the simulation wrote nothing")
    blocks, names, rows = [], None, []

    def close():
        if names is not None:
            if not rows:
                raise MeasurementError(f"{path}: a header with no data under it")
            blocks.append(_columns(path, names, np.array(rows)))

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not _is_number(words[0]):
            close()
            names, rows = words, []
            continue
        if names is None:
            raise MeasurementError(f"{path}:{number}: data before any header (wr_vecnames not set?)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
        if len(values) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(values)} columns under a header of {len(names)}")
        if not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    close()
    if not blocks:
        raise MeasurementError(f"{path}: empty")
    return blocks


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _columns(path, names, table):
    found, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            found[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            if name in found:
                raise MeasurementError(f"{path}: the vector {name} appears twice")
            found[name] = table[:, column]
            column += 1
    return found


def need(block, *names, where="block"):
    missing = [name for name in names if name not in block]
    if missing:
        raise MeasurementError(f"{where} lacks the vectors {', '.join(missing)}")
    return [block[name] for name in names]
