"""Reading of the 'name = number' files that the bench decks write."""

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


def require(values, names, source):
    """The named values, failing on the first one that is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source} lacks {', '.join(missing)}")
    return [values[name] for name in names]
