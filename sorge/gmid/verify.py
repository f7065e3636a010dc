"""Direct ngspice runs of one device at one bias, against which the tables are compared.

Each function writes a small deck with a single instance of the kit's device (source
at ground, as in the tables), runs it in its own folder and returns the figures by name.
operating_point reads the same operating-point vectors as the table builder; the AC,
noise and current-stencil runs are second simulations by other routes.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sorge.gmid import sweep
from sorge.gmid.families import family
from sorge.kits import expand

BOLTZMANN = 1.380649e-23
RUN_TIMEOUT_S = 120
_PRINTED = re.compile(r"^(q_\w+) = (\S+)$")


class VerifyError(Exception):
    pass


def _header(run, vgs, vds, vsb, l_um):
    spec = run.kit["tables"]
    sign = 1.0 if run.kind == "nmos" else -1.0
    unit = spec["size_unit"]
    lines = [f"* direct point of {run.name}"]
    lines += [expand(line.format(section=run.section)) for line in spec["model_lines"]]
    lines += [
        f".temp {run.temperature}",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        "vs d dd 0",
    ]
    nodes = {"d": "dd", "g": "g", "s": "0", "b": "b"}
    pins = " ".join(nodes[pin] for pin in run.kit["devices"]["mos_pins"])
    lines.append(f"x1 {pins} {run.device} w={spec['width_um']}{unit} l={l_um}{unit}")
    return lines


def _run(run, lines, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(sweep.spiceinit(run.kit))
    try:
        result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired as error:
        raise VerifyError(f"{run.name}: direct point ran past {RUN_TIMEOUT_S} s") from error
    (folder / "point.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1)[2:]] = float(match.group(2))
    if result.returncode != 0 or not values:
        raise VerifyError(f"{run.name}: direct point failed, see {folder / 'point.log'}")
    return values


def operating_point(run, l_um, vds, vsb, vgs, folder):
    """The table's quantities from a direct .op (and, for BSIM4, a .noise) at one bias."""
    spec = run.kit["tables"]
    rules = family(spec["family"])
    opvar = spec["opvar"][run.kind]
    lines = _header(run, vgs, vds, vsb, l_um)
    lines += ["hs h 0 vs 1", "rl h 0 1e12 noisy=0", ".control", "op"]
    for name in rules.opvars:
        lines.append(f"let q_{name} = {opvar.format(instance='x1', name=name)}")
        lines.append(f"print q_{name}")
    if rules.noise_by_analysis:
        frequency = spec["noise_frequency"]
        lines += ["alter vg ac = 1", f"noise v(h) vg lin 1 {frequency} {frequency} 1",
                  f"let q_noise = {spec['noise_source'][run.kind].format(instance='x1')}",
                  "print q_noise"]
    lines += [".endc", ".end"]
    values = _run(run, lines, folder)
    missing = [name for name in rules.opvars if name not in values]
    if missing:
        raise VerifyError(f"{run.name}: the direct point printed no {', '.join(missing)}")
    quantities = rules.quantities({name: np.array(values[name]) for name in rules.opvars})
    if rules.noise_by_analysis:
        quantities["sid"] = values["noise"] ** 2
    return {name: float(value) for name, value in quantities.items()}


def noise_density(run, l_um, vds, vsb, vgs, folder, frequency=1e8, sources=None):
    """Drain noise current density in A^2/Hz from a .noise analysis, summed over sources.

    The drain current flows through a zero-volt source whose current a unit
    transresistance turns into the output voltage. sources names the noise generators
    to sum (the suffixes ngspice gives them); without it the whole output is taken.
    """
    lines = _header(run, vgs, vds, vsb, l_um)
    lines += ["hs h 0 vs 1", "rl h 0 1e12 noisy=0", ".control", "alter vg ac = 1",
              f"noise v(h) vg lin 1 {frequency} {frequency} 1", "setplot noise1"]
    names = []
    if sources:
        for index, source in enumerate(sources):
            lines += [f"let q_s{index} = {source}", f"print q_s{index}"]
            names.append(f"s{index}")
    else:
        lines += ["let q_total = onoise_spectrum", "print q_total"]
        names.append("total")
    lines += [".endc", ".end"]
    values = _run(run, lines, folder)
    if any(name not in values for name in names):
        raise VerifyError(f"{run.name}: the noise run printed no {names}")
    return sum(values[name] ** 2 for name in names)


def ac_capacitances(run, l_um, vds, vsb, vgs, folder, frequency=1e6):
    """C_gg from the gate current with the gate driven; C_gd and C_db from the gate's and
    the body's current with the drain driven."""
    omega = 2 * np.pi * frequency
    lines = _header(run, vgs, vds, vsb, l_um)
    lines += [".control", "alter vg ac = 1", f"ac lin 1 {frequency} {frequency}",
              f"let q_cgg = -imag(i(vg)) / {omega}", "print q_cgg",
              "alter vg ac = 0", "alter vd ac = 1", f"ac lin 1 {frequency} {frequency}",
              f"let q_cgd = imag(i(vg)) / {omega}", "print q_cgd",
              f"let q_cdb = imag(i(vb)) / {omega}", "print q_cdb", ".endc", ".end"]
    values = _run(run, lines, folder)
    return {"cgg": values["cgg"], "cgd": values["cgd"], "cdb": values["cdb"]}


def gm3_stencil(run, l_um, vds, vsb, vgs, folder, step=0.01):
    """d^3 I_D / dV_GS^3 from the channel current at five gate voltages."""
    spec = run.kit["tables"]
    sign = 1.0 if run.kind == "nmos" else -1.0
    current = {"psp": "ids", "bsim4": "id"}[spec["family"]]
    opvar = spec["opvar"][run.kind].format(instance="x1", name=current)
    lines = _header(run, vgs, vds, vsb, l_um)
    lines += [".control"]
    for index, offset in enumerate((-2, -1, 1, 2)):
        lines += [f"alter vg dc = {sign * (vgs + offset * step)}", "op",
                  f"let q_i{index} = abs({opvar})", f"print q_i{index}"]
    lines += [".endc", ".end"]
    values = _run(run, lines, folder)
    minus2, minus1, plus1, plus2 = (values[f"i{index}"] for index in range(4))
    return (plus2 - 2 * plus1 + 2 * minus1 - minus2) / (2 * step ** 3)


def thermal_voltage(temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15)


def noise_density_loaded(run, l_um, vds, vsb, vgs, folder, source, frequency=1e8):
    """Drain noise current density by another route: the drain is fed through an
    inductor that is open at the frequency, the named generator's output voltage is
    divided by the drain impedance that an AC current injection measures."""
    lines = _header(run, vgs, vds, vsb, l_um)
    # the drain goes through the inductor instead of the sense source
    lines = [line for line in lines if not line.startswith("vs ")]
    lines += ["ll d dd 10", "iinj 0 dd 0", ".control", "alter vg ac = 1",
              f"noise v(dd) vg lin 1 {frequency} {frequency} 1", "setplot noise1",
              f"let q_out = {source}", "print q_out",
              "alter vg ac = 0", "alter iinj ac = 1", f"ac lin 1 {frequency} {frequency}",
              "let q_z = mag(v(dd))", "print q_z", ".endc", ".end"]
    values = _run(run, lines, folder)
    if "out" not in values or "z" not in values:
        raise VerifyError(f"{run.name}: the loaded noise run printed no output or impedance")
    return (values["out"] / values["z"]) ** 2
