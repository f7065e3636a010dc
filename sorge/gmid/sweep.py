"""The sweep of one gm/ID table: its grid, its key and its ngspice deck.

A table covers one device at one process corner and temperature. Every channel length
and source-body voltage of the grid gets its own instance, with the source at ground, so
one DC sweep of the gate per drain voltage fills the whole table. The key hashes what
the values depend on (the model files' contents, the text of the corner section, the
sweep definition and the ngspice version), so a change to any of them rebuilds.
"""

import hashlib
import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from sorge.gmid.families import family
from sorge.kits import expand

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
KINDS = ("nmos", "pmos")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths_um: tuple
    vsb: tuple
    vds: tuple
    vgs: tuple

    @property
    def shape(self):
        return (len(self.lengths_um), len(self.vsb), len(self.vds), len(self.vgs))

    @property
    def points(self):
        return int(np.prod(self.shape))

    def axes(self):
        return {name: np.array(getattr(self, name), dtype=float) for name in AXES}


AXES = ("lengths_um", "vsb", "vds", "vgs")


def _steps(step, stop):
    count = int(round(stop / step))
    if count < 4 or abs(count * step - stop) > 1e-9:
        raise SweepError(f"gate sweep: {stop} V is not a whole number of {step} V steps")
    return tuple(round(index * step, 9) for index in range(count + 1))


def grid(kit):
    spec = kit["tables"]
    return Grid(
        lengths_um=tuple(spec["lengths_um"]),
        vsb=tuple(spec["vsb"]),
        vds=tuple(spec["vds"]),
        vgs=_steps(spec["vgs_step"], spec["vgs_max"]),
    )


def noise_vgs(kit):
    spec = kit["tables"]
    if "noise_vgs_step" not in spec:
        return ()
    return _steps(spec["noise_vgs_step"], spec["vgs_max"])


@dataclass(frozen=True)
class Run:
    """One table: a device kind of a kit at a corner and a temperature."""

    kit: dict
    kind: str
    corner: str
    temperature: float

    @property
    def device(self):
        return self.kit["devices"][self.kind]

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{_celsius(self.temperature)}"

    @property
    def section(self):
        return self.kit["tables"]["sections"][self.corner]


def _celsius(temperature):
    return f"m{-int(temperature)}c" if temperature < 0 else f"{int(temperature)}c"


def runs(kit):
    spec = kit["tables"]
    return [
        Run(kit, kind, corner, float(temperature))
        for kind in KINDS
        for corner in spec["corners"]
        for temperature in spec["temperatures"]
    ]


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise SweepError("ngspice is not installed") from error
    match = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not match:
        raise SweepError(f"ngspice -v printed no version: {result.stdout.strip()[:200]!r}")
    return match.group(0)


def section_text(path, name):
    """The lines of `.lib NAME` ... `.endl` in a model library, or an error."""
    lines = Path(path).read_text(errors="replace").splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == name.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".endl":
            return "\n".join(lines[start:index + 1])
    raise SweepError(f"{path}: no section {name}")


def model_files(run):
    return [expand(path.format(section=run.section)) for path in run.kit["tables"]["model_files"]]


def key(run, version):
    """The table's key: a sha256 over everything its values depend on."""
    spec = run.kit["tables"]
    digest = hashlib.sha256()
    for path in model_files(run):
        try:
            data = Path(path).read_bytes()
        except OSError as error:
            raise SweepError(f"model file {path}: {error.strerror}") from error
        digest.update(path.encode() + b"\0" + hashlib.sha256(data).digest())
    digest.update(section_text(expand(spec["section_file"]), run.section).encode())
    definition = {
        "kit": run.kit["name"],
        "device": run.device,
        "kind": run.kind,
        "corner": run.corner,
        "temperature": run.temperature,
        "tables": spec,
    }
    digest.update(json.dumps(definition, sort_keys=True).encode())
    digest.update(version.encode())
    return digest.hexdigest()


def instance(length_index, vsb_index):
    return f"x{length_index}_{vsb_index}"


def deck(run):
    """The ngspice deck and .spiceinit of one table."""
    spec = run.kit["tables"]
    table_grid = grid(run.kit)
    sign = 1.0 if run.kind == "nmos" else -1.0
    rules = family(spec["family"])
    opvar = spec["opvar"][run.kind]

    instances = []
    for length_index, length in enumerate(table_grid.lengths_um):
        for vsb_index, _ in enumerate(table_grid.vsb):
            instances.append({"name": instance(length_index, vsb_index), "l_um": length,
                              "bulk": f"b{vsb_index}"})
    saves = [opvar.format(instance=item["name"], name=name)
             for item in instances for name in rules.opvars]
    noise = []
    if rules.noise_by_analysis:
        source = spec["noise_source"][run.kind]
        noise = [source.format(instance=item["name"]) for item in instances]

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_DIR),
                                     keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    text = environment.get_template("sweep.sp.j2").render(
        run=run,
        model_lines=[expand(line.format(section=run.section)) for line in spec["model_lines"]],
        pins=run.kit["devices"]["mos_pins"],
        width_um=spec["width_um"],
        instances=instances,
        bulks=[{"name": f"b{index}", "volts": -sign * vsb} for index, vsb in enumerate(table_grid.vsb)],
        vds=[sign * value for value in table_grid.vds],
        vgs_stop=sign * table_grid.vgs[-1],
        vgs_step=sign * spec["vgs_step"],
        noise_vgs=[sign * value for value in noise_vgs(run.kit)],
        noise_frequency=spec.get("noise_frequency", 0),
        saves=saves,
        noise=noise,
    )
    return text, spiceinit(run.kit)


def spiceinit(kit):
    return "set num_threads=1\n" + "".join(expand(line) + "\n" for line in kit["tables"]["spiceinit"])
