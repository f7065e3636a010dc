"""Reads a specification file, refusing a garbled or incomplete one with the file and field."""

import math
import tomllib
from pathlib import Path


class SpecError(Exception):
    pass


SIGNAL_FIELDS = ("lo_hz", "rf_hz", "if_hz", "source_ohm", "load_pf", "ibias_ua", "tone_dbm", "grid_tone_dbm")
# the IF must be the first tone less the LO within this share
IF_SHARE = 1e-6
SIZING_FIELDS = ("margin_db", "well_forward_v")


def read_toml(path, what):
    """A TOML file as a dict, or an error that names the file and the place of the fault."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such {what} file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: garbled {what} file ({error})") from None


def _number(path, field, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {field} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{path}: {field} must be positive, not {value!r}")
    return float(value)


def load_spec(path):
    path = Path(path)
    spec = read_toml(path, "specification")
    if not isinstance(spec.get("block"), str):
        raise SpecError(f"{path}: block is missing or not a name")
    for table, fields in (("signal", SIGNAL_FIELDS), ("sizing", SIZING_FIELDS)):
        section = spec.get(table)
        if not isinstance(section, dict):
            raise SpecError(f"{path}: no [{table}] table")
        for field in fields:
            if field not in section:
                raise SpecError(f"{path}: {table}.{field} is missing")
            value = section[field]
            if field == "rf_hz":
                if not isinstance(value, list) or len(value) != 2:
                    raise SpecError(f"{path}: signal.rf_hz must list the two tones")
                section[field] = [_number(path, "signal.rf_hz", tone, positive=True) for tone in value]
            else:
                positive = field not in ("tone_dbm", "grid_tone_dbm", "well_forward_v")
                section[field] = _number(path, f"{table}.{field}", value, positive=positive)
    signal = spec["signal"]
    if abs(signal["rf_hz"][0] - signal["lo_hz"] - signal["if_hz"]) > IF_SHARE * signal["if_hz"]:
        raise SpecError(f"{path}: signal.if_hz {signal['if_hz']:g} is not the first tone less the LO "
                        f"({signal['rf_hz'][0] - signal['lo_hz']:g})")
    targets = spec.get("target")
    if not isinstance(targets, dict) or not targets:
        raise SpecError(f"{path}: no [target.*] rows")
    for name, row in targets.items():
        if not isinstance(row, dict):
            raise SpecError(f"{path}: target.{name} is not a table")
        bounds = [key for key in ("min", "max") if key in row]
        if len(bounds) != 1:
            raise SpecError(f"{path}: target.{name} needs exactly one of min and max")
        row[bounds[0]] = _number(path, f"target.{name}.{bounds[0]}", row[bounds[0]])
        if not isinstance(row.get("unit"), str):
            raise SpecError(f"{path}: target.{name}.unit is missing")
    spec["path"] = str(path)
    return spec


def looser_than(spec, limits_path):
    """Rows of the locked limits that the spec leaves out or sets looser, as messages."""
    limits = read_toml(limits_path, "limits")
    problems = []
    for row in limits.get("spec", []):
        target = spec["target"].get(row["name"])
        if target is None:
            problems.append(f"{row['name']}: no target")
            continue
        if "min" in row and not target.get("min", -math.inf) >= row["min"]:
            problems.append(f"{row['name']}: target min {target.get('min')} under the limit's {row['min']}")
        if "max" in row and not target.get("max", math.inf) <= row["max"]:
            problems.append(f"{row['name']}: target max {target.get('max')} over the limit's {row['max']}")
    return problems
