"""Holds the ifbw bench's gain at 10 MHz to the twotone bench's gain, corner by corner.

Both benches measure the same conversion gain with different stimuli (a multitone at
-70 dBm and a two-tone at -60 dBm), so they must agree within 0.3 dB at every corner of
the run. The figures are read from the post logs that signoff leaves in the run folder.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from sorge.configs import ConfigError, corners
from sorge.measure.values import MeasureError

LIMIT_DB = 0.3
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figure(path, name):
    """The one value printed as 'name = number' in a post log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                found.append(float(match.group(2)))
            except ValueError:
                raise MeasureError(f"{path}: {name} holds no number: {line!r}") from None
    if len(found) != 1:
        raise MeasureError(f"{path} prints {name} {len(found)} times, where once is expected")
    if not math.isfinite(found[0]):
        raise MeasureError(f"{path}: {name} is not finite")
    return found[0]


def compare(run_dir, corner_names, limit_db=LIMIT_DB):
    """Rows of (corner, twotone gain, ifbw gain, difference, within limit)."""
    spec = Path(run_dir) / "spec"
    rows = []
    for corner in corner_names:
        twotone = read_figure(spec / "twotone" / corner / "post.log", "gain_db")
        ifbw = read_figure(spec / "ifbw" / corner / "post.log", "gain_10mhz_db")
        difference = ifbw - twotone
        rows.append((corner, twotone, ifbw, difference, abs(difference) <= limit_db))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sorge.measure.agree")
    parser.add_argument("config", help="the configuration (or limits file) whose corners the run holds")
    parser.add_argument("run_dir", help="signoff's folder of the run, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.run_dir, corners(args.config))
    except (MeasureError, ConfigError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"gain agreement: {error}", file=sys.stderr)
        print("GAIN AGREEMENT FAIL")
        return 1

    print("corner         twotone dB  ifbw dB  difference dB")
    for corner, twotone, ifbw, difference, _ in rows:
        print(f"{corner:<14} {twotone:10.3f} {ifbw:8.3f} {difference:+10.3f}")
    if all(row[-1] for row in rows):
        print(f"GAIN AGREEMENT PASS (within {LIMIT_DB} dB)")
        return 0
    print(f"GAIN AGREEMENT FAIL (more than {LIMIT_DB} dB apart)")
    return 1


if __name__ == "__main__":
    sys.exit(main())
