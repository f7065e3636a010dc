"""Reading of the 'name = number' files and the tables that the bench decks write."""

import math
import re
from pathlib import Path

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_values(path):
    """Reads 'name = number' lines; anything else in the file is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} not found in {path.parent}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name} is not text") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if match is None:
            raise MeasureError(f"{path.name} line {number} is not 'name = number': {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path.name} line {number} holds no number: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number} is not finite: {line!r}")
        name = match.group(1).lower()
        if name in values:
            raise MeasureError(f"{path.name} line {number} gives {name} a second time")
        values[name] = value
    if not values:
        raise MeasureError(f"{path.name} is empty")
    return values


def read_table_point(path, scale="v-sweep"):
    """The last row of a table that ngspice's wrdata writes with a header of vector names, by
    name; the scale's columns are left out, and a name given twice must hold one value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} not found in {path.parent}")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name} is not text") from None
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no row under its header")
    header = [name.lower() for name in lines[0]]
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path.name} line {number} has {len(row)} columns under a header of {len(header)}")
    values = {}
    for name, text in zip(header, lines[-1]):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path.name} holds no number for {name} in its last row: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} holds {text} for {name} in its last row")
        if name == scale:
            continue
        if name in values and values[name] != value:
            raise MeasureError(f"{path.name} gives {name} twice, as {values[name]:g} and {value:g}")
        values[name] = value
    if not values:
        raise MeasureError(f"{path.name} holds no vector but its scale")
    return values


def require(values, names, source):
    """The named values, failing on the first one that is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source} lacks {', '.join(missing)}")
    return [values[name] for name in names]
