"""ngspice sweep reader"""

import re
from pathlib import Path

import numpy as np

from . import pick

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SweepError(Exception):
    """A sweep file that is missing, malformed, or short of what was asked of it."""


def read(path, names=(), span=None):
    """(frequency, {name: values}) of a wrdata file: complex where a name heads two columns, real where one.

    names must all be in the file; span = (low, high) in Hz must lie within its sweep.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"{path}: cannot read it: {error.strerror or error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), 1) if line.strip()]
    if not lines:
        raise SweepError(f"{path}: the file is empty")
    (header_line, header), rows = lines[0], lines[1:]
    if header[0].lower() != "frequency":
        raise SweepError(f"{path} line {header_line}: the header starts with {header[0]!r}, not frequency "
                         "(write it with wr_singlescale and wr_vecnames set, from an ac, sp or noise plot)")
    columns = _columns(path, header_line, header)
    if not rows:
        raise SweepError(f"{path}: no data under the header")
    table = np.array([_row(path, number, fields, header) for number, fields in rows])
    frequency = table[:, 0]
    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if falls.size:
        number = rows[falls[0] + 1][0]
        raise SweepError(f"{path} line {number}: frequency {frequency[falls[0] + 1]:g} Hz does not rise above "
                         f"{frequency[falls[0]]:g} Hz on the line before")
    vectors = {name: table[:, where[0]] + 1j * table[:, where[1]] if len(where) == 2 else table[:, where[0]]
               for name, where in columns.items()}
    absent = [name for name in names if name not in vectors]
    if absent:
        raise SweepError(f"{path}: no vector {', '.join(absent)}; it holds {', '.join(vectors) or 'none'}")
    if span is not None:
        check_span(frequency, *span, where=path)
    return frequency, vectors


def check_span(frequency, low, high, where="the sweep"):
    first, last = frequency[0], frequency[-1]
    if first > low * (1 + pick.TOLERANCE) or last < high * (1 - pick.TOLERANCE):
        raise SweepError(f"{where}: the sweep runs from {first:g} to {last:g} Hz, "
                         f"short of the {low:g} to {high:g} Hz asked of it (a run cut short?)")


def _columns(path, number, header):
    """{name: [column of the real part, column of the imaginary part if any]} for the header's vectors."""
    columns = {}
    for index, name in enumerate(header[1:], 1):
        where = columns.setdefault(name, [])
        if where and (len(where) == 2 or where[-1] != index - 1) or name.lower() == "frequency":
            raise SweepError(f"{path} line {number}: {name} heads more columns than one vector's two side by side")
        where.append(index)
    return columns


def _row(path, number, fields, header):
    if len(fields) != len(header):
        raise SweepError(f"{path} line {number}: {len(fields)} columns where the header has {len(header)} "
                         "(a line cut short, or a table of other vectors)")
    for index, field in enumerate(fields):
        if not NUMBER.fullmatch(field):
            raise SweepError(f"{path} line {number}: column {index + 1} ({header[index]}) holds {field!r}, "
                             "not a finite number")
    return [float(field) for field in fields]
