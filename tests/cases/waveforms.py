"""Synthetic bench files in the layouts that the transient and noise decks write."""

import numpy as np

STEP = 20e-12
# wrdata's own layout, eleven significant digits and a time column before each vector
WRDATA = "% .10e"


def grid(span, step=STEP, start=0.0):
    return start + step * np.arange(round(span / step) + 1)


def tones(time, components):
    """Sum of cosines, each given as (frequency, peak amplitude, phase)."""
    total = np.zeros_like(time)
    for frequency, amplitude, phase in components:
        total += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return total


def write_wave(path, time, vectors):
    columns = []
    for values in vectors.values():
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt=WRDATA)
    return path


def write_values(path, values):
    path.write_text("".join(f"{name} = {value:.10g}\n" for name, value in values.items()))
    return path


# faults of a written file, each a change to its lines

def cut_last_row(lines):
    return lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]


def cut_half_the_rows(lines):
    return lines[: len(lines) // 2]


def drop_a_row(lines):
    return lines[: len(lines) // 2] + lines[len(lines) // 2 + 1:]


def garble_a_row(lines):
    return lines[: len(lines) // 2] + ["Error: no such vector vi"] + lines[len(lines) // 2:]


def garble_a_number(lines):
    fields = lines[len(lines) // 2].split()
    fields[1] = fields[1].replace("e", "x")
    return lines[: len(lines) // 2] + [" ".join(fields)] + lines[len(lines) // 2 + 1:]


def drop_the_last_vector(lines):
    return [" ".join(line.split()[:-2]) for line in lines]


def nan_in_a_row(lines):
    fields = lines[len(lines) // 2].split()
    fields[1] = "nan"
    return lines[: len(lines) // 2] + [" ".join(fields)] + lines[len(lines) // 2 + 1:]


def empty(lines):
    return []


WAVE_FAULTS = {
    "truncated row": cut_last_row,
    "truncated window": cut_half_the_rows,
    "missing sample": drop_a_row,
    "garbled row": garble_a_row,
    "garbled number": garble_a_number,
    "missing column": drop_the_last_vector,
    "nan": nan_in_a_row,
    "empty": empty,
}


def spoil(path, fault):
    lines = fault(path.read_text().splitlines())
    path.write_text("".join(line + "\n" for line in lines))
