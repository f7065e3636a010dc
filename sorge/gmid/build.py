"""Builds a kit's gm/ID tables on a worker pool, one ngspice run per table.

Each run has a folder of its own under build/tables/KIT/runs/ and one ngspice thread.
Its table is written under a temporary name, read back and checked, and only then
renamed into place; the run's raw files are deleted after that, its deck and log kept.
A table whose key still matches is kept; any other is rebuilt.
"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sorge.gmid import sweep, table
from sorge.gmid.families import family
from sorge.gmid.raw import RawError, read_plots
from sorge import ROOT
from sorge.kits import KitError, load_kit

# a hung ngspice fails its table instead of stalling the build
RUN_TIMEOUT_S = 600


class BuildError(Exception):
    pass


def tables_dir(kit_name, root=None):
    return Path(root or ROOT / "build" / "tables") / kit_name


def table_path(run, root=None):
    return tables_dir(run.kit["name"], root) / f"{run.name}.npz"


def _simulate(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    text, spiceinit = sweep.deck(run)
    (folder / "sweep.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"{run.name}: ngspice ran past {RUN_TIMEOUT_S} s") from error
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BuildError(f"{run.name}: ngspice exited {result.returncode}, see {folder / 'sweep.log'}")


def _gather(run, folder):
    """The raw files of one run, as arrays over the table's grid."""
    spec = run.kit["tables"]
    grid = sweep.grid(run.kit)
    rules = family(spec["family"])
    sign = 1.0 if run.kind == "nmos" else -1.0
    opvar = spec["opvar"][run.kind]
    lengths, bodies, drains, gates = grid.shape

    plots = read_plots(folder / "dc.raw")
    if len(plots) != drains:
        raise BuildError(f"{run.name}: dc.raw holds {len(plots)} sweeps, the grid {drains} drain voltages")
    raw = {name: np.empty(grid.shape) for name in rules.opvars}
    for drain, plot in enumerate(plots):
        sweep_values = plot.get("v(v-sweep)")
        if sweep_values is None or len(sweep_values) != gates or \
                not np.allclose(sign * sweep_values, grid.vgs, atol=1e-9):
            raise BuildError(f"{run.name}: sweep {drain + 1} does not cover the gate grid")
        if not np.allclose(sign * plot["v(d)"], grid.vds[drain], atol=1e-9):
            raise BuildError(f"{run.name}: sweep {drain + 1} is not at V_DS = {grid.vds[drain]}")
        for length in range(lengths):
            for body in range(bodies):
                for name in rules.opvars:
                    vector = opvar.format(instance=sweep.instance(length, body), name=name)
                    if vector not in plot:
                        raise BuildError(f"{run.name}: dc.raw has no {vector}")
                    raw[name][length, body, drain, :] = plot[vector]
    values = rules.quantities(raw)

    if rules.noise_by_analysis:
        values["sid"] = _noise(run, folder, grid)
    values["gm3"], values["gm3_error"] = table.derived(values["gm"], spec["vgs_step"])
    return grid, values


def _noise(run, folder, grid):
    """Drain thermal noise from the .noise runs, interpolated onto the gate grid."""
    spec = run.kit["tables"]
    coarse_vgs = np.array(sweep.noise_vgs(run.kit))
    source = spec["noise_source"][run.kind]
    lengths, bodies, drains, _ = grid.shape
    plots = read_plots(folder / "noise.raw")
    if len(plots) != drains * len(coarse_vgs):
        raise BuildError(f"{run.name}: noise.raw holds {len(plots)} analyses, "
                         f"expected {drains * len(coarse_vgs)}")
    coarse = np.empty((lengths, bodies, drains, len(coarse_vgs)))
    for index, plot in enumerate(plots):
        drain, gate = divmod(index, len(coarse_vgs))
        for length in range(lengths):
            for body in range(bodies):
                vector = source.format(instance=sweep.instance(length, body))
                if vector not in plot or len(plot[vector]) != 1:
                    raise BuildError(f"{run.name}: noise analysis {index + 1} has no {vector}")
                # a density in V/sqrt(Hz) across a 1 ohm transresistance
                coarse[length, body, drain, gate] = plot[vector][0] ** 2
    # a failed noise expression is a gap of the table, and so is every point it reaches
    coarse[~(coarse > 0)] = np.nan
    fine = np.empty(grid.shape)
    logarithm = np.log(coarse)
    for gate_index, gate in enumerate(grid.vgs):
        indices, weights = table._weights(coarse_vgs, gate, "V_GS")
        fine[..., gate_index] = np.exp(logarithm[..., indices] @ weights)
    return fine


def build_one(run, root=None, version=None, force=False):
    """Builds one table unless its key still matches. Returns (path, built)."""
    version = version or sweep.ngspice_version()
    key = sweep.key(run, version)
    grid = sweep.grid(run.kit)
    path = table_path(run, root)
    if path.exists() and not force:
        try:
            table.load(path, grid=grid, key=key)
            return path, False
        except table.TableError:
            pass
    folder = path.parent / "runs" / run.name
    _simulate(run, folder)
    try:
        grid, values = _gather(run, folder)
    except RawError as error:
        raise BuildError(f"{run.name}: {error}") from error
    meta = {"kit": run.kit["name"], "device": run.device, "kind": run.kind, "corner": run.corner,
            "section": run.section, "temperature": run.temperature, "key": key,
            "ngspice": version, "width_um": run.kit["tables"]["width_um"],
            "vgs_step": run.kit["tables"]["vgs_step"]}
    temporary = path.with_name(path.name + ".tmp")
    table.write(temporary, grid.axes(), values, meta)
    try:
        table.load(temporary, grid=grid, key=key)
    except table.TableError:
        temporary.unlink()
        raise
    os.replace(temporary, path)
    # the table holds everything of the raw files, which would only weigh on copies of build/
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return path, True


def workers():
    return len(os.sched_getaffinity(0))


def build_kits(kits, root=None, jobs=None, force=False):
    """Builds every table of the kits on one pool, the slowest runs first.

    Returns {kit name: (paths, number built)}.
    """
    version = sweep.ngspice_version()
    every = []
    for kit in kits:
        tables_dir(kit["name"], root).mkdir(parents=True, exist_ok=True)
        every.extend(sweep.runs(kit))
    # the kits whose noise needs .noise analyses take about three times as long
    every.sort(key=lambda run: not family(run.kit["tables"]["family"]).noise_by_analysis)
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        results = list(pool.map(lambda run: (run, build_one(run, root, version, force)), every))
    summary = {kit["name"]: ([], 0) for kit in kits}
    for run, (path, built) in results:
        paths, count = summary[run.kit["name"]]
        paths.append(path)
        summary[run.kit["name"]] = (paths, count + built)
    return summary


def load_table(kit, kind, corner, temperature, root=None):
    """One table, checked against the current key."""
    run = sweep.Run(kit, kind, corner, float(temperature))
    return table.load(table_path(run, root), grid=sweep.grid(kit), key=sweep.key(run, sweep.ngspice_version()))


def load_tables(kit, root=None):
    """Every table of a kit, checked against the current key; a stale one is refused."""
    version = sweep.ngspice_version()
    grid = sweep.grid(kit)
    tables = {}
    for run in sweep.runs(kit):
        tables[(run.kind, run.corner, run.temperature)] = table.load(
            table_path(run, root), grid=grid, key=sweep.key(run, version))
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sorge.gmid.build")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--force", action="store_true", help="rebuild tables whose key matches")
    args = parser.parse_args(argv)
    try:
        kits = [load_kit(name) for name in args.kit]
    except KitError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        summary = build_kits(kits, jobs=args.jobs, force=args.force)
    except (BuildError, table.TableError, sweep.SweepError, RawError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for name, (paths, built) in summary.items():
        print(f"tables {name}: {built} built, {len(paths) - built} up to date, under {tables_dir(name)}")
    print(f"tables: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
