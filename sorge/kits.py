"""Kit descriptions from kits/*.toml."""

import os
import tomllib
from pathlib import Path

from sorge import ROOT

KIT_DIR = ROOT / "kits"


class UnknownKit(Exception):
    pass


def known_kits():
    return sorted(path.stem for path in KIT_DIR.glob("*.toml"))


def load_kit(name):
    known = known_kits()
    if name not in known:
        raise UnknownKit(f"unknown kit '{name}'; known kits: {', '.join(known)}")
    with open(KIT_DIR / f"{name}.toml", "rb") as handle:
        kit = tomllib.load(handle)
    kit["name"] = name
    return kit


def expand(path):
    """Expands $PDK_ROOT and other variables in a kit path, failing when one is unset."""
    if "$PDK_ROOT" in path and not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    return os.path.expandvars(path)


def build_dir(kit_name):
    return ROOT / "build" / kit_name


def layer(kit, name):
    number, datatype = kit["layers"][name]
    return number, datatype


def rule(kit, name):
    return kit["rules"][name]
