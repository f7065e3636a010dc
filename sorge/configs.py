"""The corners of a sign-off configuration and the limits file it includes."""

import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def corner_entries(config_path, root=Path(".")):
    """Every [[corner]] table of a configuration, those of the file it includes first."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    entries = []
    if "include" in config:
        entries = corner_entries(Path(root) / config["include"], root)
    listed = config.get("corner", [])
    if not isinstance(listed, list):
        raise ConfigError(f"{config_path} has a corner table that is no list")
    for corner in listed:
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise ConfigError(f"{config_path} has a [[corner]] without a name")
        entries.append(corner)
    if not entries:
        raise ConfigError(f"{config_path} names no corner")
    return entries


def corners(config_path, root=Path(".")):
    """Corner names of a configuration, those of the file it includes first."""
    return [corner["name"] for corner in corner_entries(config_path, root)]
