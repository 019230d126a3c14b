# ---------------------------------------------------------------------------
# spice.py    ngspice wrdata reader and figure parser
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A data file or a figure cannot give the asked measurement."""


_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER_TOKEN = re.compile(_NUMBER + r"\Z")
_NONFINITE_TOKEN = re.compile(r"[+-]?(?:nan|inf|infinity)\Z", re.IGNORECASE)
_FIGURE_LINE = re.compile(
    r"^\s*([^\s=]+)\s*=\s*(" + _NUMBER + r"|[+-]?nan|[+-]?inf(?:inity)?)(?=\s|$)",
    re.IGNORECASE | re.MULTILINE,
)


# ---------------------------------------------------------------------------
# Name lookup
# ---------------------------------------------------------------------------

def _lookup(table, name, what):
    """Exact key, else the one key equal to name but for case."""
    if name in table:
        return table[name]
    folded = [key for key in table if key.lower() == name.lower()]
    if len(folded) == 1:
        return table[folded[0]]
    if folded:
        raise MeasureError(f"{what} {name!r} matches {folded} but for case")
    raise MeasureError(f"{what} {name!r} not found; have {sorted(table)}")


# ---------------------------------------------------------------------------
# wrdata header
# ---------------------------------------------------------------------------

def _split_fields(header, count, width):
    """Names of a header written as ' %-(width-1)s' per column.

    Names may hold single spaces and a name too long for its field pushes
    the next one to start after a single space, so plain splitting fails.
    Every split that fits the layout and gives count names is tried; only
    a unique one is accepted.
    """
    line = header.rstrip()
    memo = {}

    def walk(position, taken):
        key = (position, taken)
        if key in memo:
            return memo[key]
        found = []
        if position >= len(line):
            if taken == count:
                found.append(())
        elif taken < count and line[position] == " ":
            start = position + 1
            for end in range(start + 1, len(line) + 1):
                if end < len(line) and line[end] != " ":
                    continue
                if line[start] == " " or line[end - 1] == " ":
                    continue
                name = line[start:end]
                if "  " in name:
                    break
                if len(name) < width - 1:
                    following = min(position + width, len(line))
                    if end > following or line[end:following].strip():
                        continue
                else:
                    following = end
                for rest in walk(following, taken + 1):
                    found.append((name,) + rest)
                    if len(found) > 1:
                        break
                if len(found) > 1:
                    break
        memo[key] = found
        return found

    splits = walk(0, 0)
    return list(splits[0]) if len(splits) == 1 else None


def _header_names(header, count, first_row):
    tokens = header.split()
    if len(tokens) == count:
        return tokens
    row = first_row.rstrip("\r\n")
    if count and len(row) % count == 0:
        names = _split_fields(header, count, len(row) // count)
        if names is not None:
            return names
    raise MeasureError(
        f"header {header.strip()!r} does not fit {count} data columns")


# ---------------------------------------------------------------------------
# wrdata reader
# ---------------------------------------------------------------------------

def _parse_rows(lines, path):
    rows = []
    count = None
    for number, line in lines:
        tokens = line.split()
        if count is None:
            count = len(tokens)
        if len(tokens) != count:
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} columns, expected {count}")
        values = []
        for token in tokens:
            if _NONFINITE_TOKEN.match(token):
                raise MeasureError(f"{path}:{number}: non-finite value {token!r}")
            if not _NUMBER_TOKEN.match(token):
                raise MeasureError(f"{path}:{number}: non-numeric token {token!r}")
            values.append(float(token))
        rows.append(values)
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value out of floating-point range")
    return table


def _group_vectors(names, table, path):
    """Scale first, then one column per real or two per complex vector."""
    vectors = {names[0]: table[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            value = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            value = table[:, column]
            column += 1
        if name in vectors:
            raise MeasureError(
                f"{path}: vector {name!r} written twice; "
                "wrdata needs set wr_singlescale")
        vectors[name] = value
    return vectors


def read_wrdata(path, names=None):
    """Vectors of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as a dict name -> array, complex for ac vectors.

    The first column is the scale and is returned under its own name.
    Two neighbouring columns of the same name are the real and imaginary
    part of one vector. With names given, only the scale and those
    vectors are returned, keyed as asked; lookup ignores case as ngspice
    does. Lines starting with '#' above the header are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error

    # ngspice ends every row with a newline, so a missing one marks a cut file
    if text.strip() and not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, last line has no newline")

    lines = [(number, line) for number, line in
             enumerate(text.splitlines(), start=1) if line.strip()]
    # notes above the header, as a generated test case carries them
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0][1]
    body = lines[1:]
    if not header.split() or _NUMBER_TOKEN.match(header.split()[0]):
        raise MeasureError(f"{path}: no header of names; set wr_vecnames")
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data rows, need at least 2")

    table = _parse_rows(body, path)
    columns = _header_names(header, table.shape[1], body[0][1])
    vectors = _group_vectors(columns, table, path)

    scale_name = columns[0]
    scale = vectors[scale_name]
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{path}: scale {scale_name!r} not strictly increasing")

    if names is None:
        return vectors
    if isinstance(names, str):
        names = [names]
    chosen = {scale_name: scale}
    for name in names:
        chosen[name] = _lookup(vectors, name, f"{path}: vector")
    return chosen


def write_wrdata(path, columns):
    """Real columns in the layout that read_wrdata takes, the scale first:
    one header line of names, then one row a sample."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: need at least 2 finite rows to write")
    lines = ["".join(f" {name:<19s}" for name in names)]
    lines += ["".join(f" {value:.12e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def parse_figures(text):
    """Figures of 'name = number' lines, as printed by ngspice echo, print
    and meas, as a dict name -> float.

    Only the first number after '=' counts, so meas lines keep their
    result and drop their targ= and trig= parts. A name printed again
    takes its later value.
    """
    return {match.group(1): float(match.group(2))
            for match in _FIGURE_LINE.finditer(text)}


def require(figures, name):
    """Finite value of one figure; raises if it is absent or not finite."""
    value = _lookup(figures, name, "figure")
    if not math.isfinite(value):
        raise MeasureError(f"figure {name!r} is {value}")
    return value
