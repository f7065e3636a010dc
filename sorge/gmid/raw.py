"""Reader of ngspice binary raw files, several plots to a file."""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


_WRAPPED = re.compile(r"^[iv]\((.*)\)$")


def _name(text):
    # ngspice writes an operating-point vector as i(@m...[id]) or v(@m...[vth])
    match = _WRAPPED.match(text)
    if match and match.group(1).startswith("@"):
        return match.group(1)
    return text


class Plot:
    """One plot: its vectors by name, as columns of one array."""

    def __init__(self, index, values):
        self.index = index
        self.values = values

    def __contains__(self, name):
        return name in self.index

    def __getitem__(self, name):
        return self.values[:, self.index[name]]

    def get(self, name, default=None):
        return self[name] if name in self.index else default

    def names(self):
        return list(self.index)


def _header(path, text, number):
    fields = {}
    names = []
    in_variables = False
    for line in text.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{path}: unparsed variable line {line!r}")
            names.append(_name(parts[1]))
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            label, _, value = line.partition(":")
            fields[label.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: plot {number} has a garbled header") from error
    if len(names) != count:
        raise RawError(f"{path}: plot {number} lists {len(names)} of {count} variables")
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex plots are not read")
    return {name: position for position, name in enumerate(names)}, count, points


def read_plots(path):
    """Every plot of a binary raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error
    plots = []
    offset = 0
    last_header = None
    while offset < len(data):
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            raise RawError(f"{path}: plot {len(plots) + 1} has no binary section")
        header = data[offset:marker]
        # the many plots of a noise loop share one header, which is parsed once
        if header != last_header:
            index, count, points = _header(path, header.decode(errors="replace"), len(plots) + 1)
            last_header = header
        start = marker + len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(data):
            raise RawError(f"{path}: plot {len(plots) + 1} is truncated")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        plots.append(Plot(index, values.reshape(points, count)))
        offset = start + size
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots
