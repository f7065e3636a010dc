"""sorge report SPEC --kit KIT: the last sign-off run beside the predictions (doc/sizing.rst, Report)."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from sorge import ROOT
from sorge.design import sha256
from sorge.kits import KitError, build_dir, load_kit
from sorge.sizing.predict import ROWS

REQUIRED_CHECKS = ("drc", "lvs", "pex")
ACCEPTED_VERDICTS = ("PASS", "OPEN")
TYPICAL = "tt"
DB_BAR = 3.0
RELATIVE_BAR = 0.30
RUN_NAMES = {"ihp-sg13g2": "crr_sg13g2", "sky130A": "crr_sky130"}


class ReportError(Exception):
    pass


def _json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: garbled {what} ({error})") from None


def check_run(run_dir, manifest_path, design_dir):
    """Refuses a partial, failed, incomplete or stale run; returns report.json."""
    run_dir = Path(run_dir)
    report_path = run_dir / "report.json"
    report = _json(report_path, "report.json")
    manifest = _json(manifest_path, "manifest")

    verdict = report.get("verdict")
    if verdict not in ACCEPTED_VERDICTS:
        raise ReportError(f"{report_path}: verdict {verdict!r}, not one of {', '.join(ACCEPTED_VERDICTS)}")
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise ReportError(f"{report_path}: no checks")
    # a design with no drawn cell (no GDS in its manifest) has nothing for these checks
    drawn = any(name.endswith(".gds") for name in manifest.get("sha256", {}))
    for name in REQUIRED_CHECKS if drawn else ():
        check = checks.get(name)
        if not isinstance(check, dict) or not check.get("items"):
            raise ReportError(f"{report_path}: the run has no {name} item")

    if report_path.stat().st_mtime < manifest.get("written", math.inf):
        raise ReportError(f"{report_path}: the run is older than the manifest {manifest_path}")
    inputs = report.get("inputs", {})
    for name, digest in manifest.get("sha256", {}).items():
        if not name.endswith((".spice", ".gds")):
            continue
        path = Path(design_dir) / name
        if not path.is_file() or sha256(path) != digest:
            raise ReportError(f"{path}: changed since the manifest was written")
        checked = [value for key, value in inputs.items() if key.endswith("/" + name)]
        if checked != [digest]:
            raise ReportError(f"{report_path}: the run did not check {name} as the manifest has it")
        if path.stat().st_mtime > report_path.stat().st_mtime:
            raise ReportError(f"{path}: touched after the run")
    return report


def read_values(path):
    """values.csv as {(row, where): value}; a line that does not parse refuses the file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ReportError(f"{path}: unexpected header {header!r}")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise ReportError(f"{path}:{number}: {len(line)} fields, expected 5")
            try:
                value = float(line[2])
            except ValueError:
                raise ReportError(f"{path}:{number}: {line[2]!r} is no number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: {line[2]!r} is not finite")
            if (line[0], line[1]) in values:
                raise ReportError(f"{path}:{number}: {line[0]} at {line[1]} a second time")
            values[(line[0], line[1])] = value
    if not values:
        raise ReportError(f"{path}: no values")
    return values


def read_predictions(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no predictions; run sorge design first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    predictions = {}
    for row in rows:
        try:
            figures = {key: float(value) for key, value in row.items() if key != "corner"}
            corner = row["corner"]
        except (KeyError, ValueError, TypeError) as error:
            raise ReportError(f"{path}: garbled predictions ({error})") from None
        bad = [key for key, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise ReportError(f"{path}: {', '.join(bad)} at {corner} is not finite")
        predictions[corner] = figures
    return predictions


def compare(predicted, measured):
    """(row, predicted, measured, difference text, within the bar) at the typical corner."""
    results = []
    for row, (figure, unit) in ROWS.items():
        if (row, TYPICAL) not in measured:
            raise ReportError(f"values.csv has no {row} at {TYPICAL}")
        if figure not in predicted:
            raise ReportError(f"the predictions have no {figure}")
        guess, value = predicted[figure], measured[(row, TYPICAL)]
        if unit in ("dB", "dBm"):
            difference = guess - value
            results.append((row, guess, value, f"{difference:+.2f} dB", abs(difference) <= DB_BAR))
        else:
            relative = (guess - value) / abs(value) if value else math.inf
            results.append((row, guess, value, f"{100 * relative:+.1f} %", abs(relative) <= RELATIVE_BAR))
    return results


def listed_misses(pending_path, kit_name):
    """The rows whose prediction misses are listed as sorge:prediction:KIT:ROW."""
    listed = set()
    prefix = f"sorge:prediction:{kit_name}:"
    for line in Path(pending_path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            listed.add(words[0][len(prefix):])
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sorge report")
    parser.add_argument("spec")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--run", default=None, help="signoff's folder of the run")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        design_dir = build_dir(kit["name"])
        run_dir = Path(args.run or ROOT / "build" / "signoff" / RUN_NAMES[kit["name"]])
        check_run(run_dir, design_dir / "manifest.json", design_dir)
        measured = read_values(run_dir / "spec" / "values.csv")
        predicted = read_predictions(design_dir / "predictions.csv")
        if TYPICAL not in predicted:
            raise ReportError(f"the predictions have no {TYPICAL} corner")
        results = compare(predicted[TYPICAL], measured)
        listed = listed_misses(args.pending, kit["name"])
    except (ReportError, KitError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        print("REPORT REFUSED")
        return 1

    lines = [f"| Row at {TYPICAL} | Predicted | Measured | Difference | Within the bar |", "|---|---|---|---|---|"]
    unlisted = []
    for row, guess, value, difference, within in results:
        verdict = "yes" if within else ("no, listed" if row in listed else "no, NOT LISTED")
        if not within and row not in listed:
            unlisted.append(row)
        lines.append(f"| {row} | {guess:.4g} | {value:.4g} | {difference} | {verdict} |")
    table = "\n".join(lines) + "\n"
    (design_dir / "comparison.md").write_text(
        f"Predicted beside measured at {TYPICAL}, from {run_dir}. Written by sorge report.\n\n" + table)
    print(table, end="")
    if not any(name.endswith(".gds") for name in json.loads((design_dir / "manifest.json").read_text())["sha256"]):
        print(f"note: no cell is drawn on {kit['name']}, so the run was taken without drc, lvs or pex items")
    for row, *_, within in results:
        if within and row in listed:
            print(f"note: sorge:prediction:{kit['name']}:{row} is listed but met")
    if unlisted:
        print(f"PREDICTION CHECK FAIL: {', '.join(unlisted)} miss the bar and are not in {args.pending}")
        return 1
    print("PREDICTION CHECK PASS" + (" (with listed misses)" if any(not r[-1] for r in results) else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
