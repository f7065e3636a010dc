"""Kit descriptions from kits/*.toml."""

import os
import tomllib
from pathlib import Path

from sorge import ROOT

KIT_DIR = ROOT / "kits"


# what every kit file must hold; the block's own sections are asked for where they are used
REQUIRED = ("vdd", "devices.nmos", "devices.pmos", "devices.mos_pins", "tables")


class KitError(Exception):
    pass


class UnknownKit(KitError):
    pass


def known_kits(kit_dir=None):
    return sorted(path.stem for path in Path(kit_dir or KIT_DIR).glob("*.toml"))


def load_kit(name, kit_dir=None):
    known = known_kits(kit_dir)
    if name not in known:
        raise UnknownKit(f"unknown kit '{name}'; known kits: {', '.join(known)}")
    path = Path(kit_dir or KIT_DIR) / f"{name}.toml"
    try:
        with open(path, "rb") as handle:
            kit = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: garbled kit file ({error})") from None
    for field in REQUIRED:
        section, _, key = field.partition(".")
        if section not in kit or (key and key not in kit[section]):
            raise KitError(f"{path}: {field} is missing")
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
