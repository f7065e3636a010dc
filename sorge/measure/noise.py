"""The noise bench: DSB NF by the NF model of doc/nf_model.rst, and the flicker corner.

The command writes three decks around $SIGNOFF_NETLIST: an LO-driven transient for the gain
and the switch-gate levels, an RF deck with every switch held off, and a baseband deck with
one phase held on.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sorge import ROOT
from sorge.measure import nf
from sorge.measure.spectrum import amplitude, drift, last_window, read_columns, read_waveform
from sorge.measure.twotone import db
from sorge.measure.values import MeasureError, read_values, require

PHASES = ("lg0", "lg90", "lg180", "lg270")
TIA_INPUTS = ("in_ip", "in_in", "in_qp", "in_qn")
MIXER_INPUTS = ("mp", "mn")
# the TIA input that each mixer input must follow with phase 0 on, and only that one
PAIRS = {"mp": "in_ip", "mn": "in_in"}
# largest move of V_LOB across the transient's window, in mV
SETTLED_MV = 5.0
# what signoff sets of its own, beside the parameters of a row's at or of --at
SIGNOFF_OWN = {"process", "vdd", "temp", "res", "cap", "hbt", "corner", "seed", "dir", "netlist", "header"}
# the bench include's parameters that the noise decks use
USED = ("flo", "frf", "rsrc", "cload", "ibias_a", "ptone_dbm", "tsettle")
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|no such vector|undefined parameter|"
    r"unable to open|simulation\(s\) aborted|could not find a valid modelname", re.I | re.M)

BLOCK = """\
.include "{header}"
{given}
.include "{netlist}"
.include "{rig}"

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend
vdd vdd 0 {{vdd}}
iref 0 ibias {{ibias_a}}
"""

# The balun's EMF node is driven by one source, the input of the noise analyses. The source
# resistors are noiseless there, and the reference 4 k T0 R_S is added in the arithmetic.
SOURCE = """\
ebalp srcp 0 emf 0 0.5
ebaln srcn 0 emf 0 -0.5
rsrcp srcp rfp {{rsrc/2}} {noisy}
rsrcn srcn rfn {{rsrc/2}} {noisy}
"""

TRANSIENT = """\
* noise bench, LO-driven transient: conversion gain and switch-gate levels
{block}
.include "{lo_drivers}"
{source}
.param vtone={{sqrt(8*rsrc*1e-3*10**(ptone_dbm/10))}}
vtone emf 0 sin(0 {{vtone}} {{frf}})

* one IF period, once V_LOB has settled
.param twindow={{1/(frf-flo)}}
.csparam vtone={{vtone}}
.csparam twindow={{twindow}}
.csparam tstop={{tsettle+twindow}}
.csparam tsettle={{tsettle}}

.control
save v(out_ip) v(out_in) v(rfp) v(rfn) v(xdut.lg0) v(xdut.lg90) v(xdut.lg180) v(xdut.lg270) v(xdut.vlob)
tran 20p $&tstop $&tsettle 10p
let vi = v(out_ip) - v(out_in)
let vrf = v(rfp) - v(rfn)
let lg0 = v(xdut.lg0)
let lg90 = v(xdut.lg90)
let lg180 = v(xdut.lg180)
let lg270 = v(xdut.lg270)
let vlob = v(xdut.vlob)
linearize vi vrf lg0 lg90 lg180 lg270 vlob
wrdata noise_tran_wave.txt vi vrf lg0 lg90 lg180 lg270 vlob
echo "f_lo = $&flo" > noise_tran_setup.txt
echo "f_rf = $&frf" >> noise_tran_setup.txt
echo "emf = $&vtone" >> noise_tran_setup.txt
echo "window = $&twindow" >> noise_tran_setup.txt
.endc
.end
"""

# the block with its LO pins at rest and the switch gates held
FROZEN = """\
{block}
{source}
vin emf 0 dc 0 ac 1
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
{freeze}"""

RF = """\
* noise bench, RF part: LNTA noise at the X nodes with every switch held off
{frozen}
itest_mp 0 xdut.mp dc 0 ac 0
itest_mn 0 xdut.mn dc 0 ac 0

* The noise analysis runs first, so that its plots are noise1 and noise2. A test current
* into each mixer input at the LO then gives the admittance of the node behind C_M.
.control
noise v(xdut.x_p, xdut.x_n) vin lin 1 $&frf $&frf 1
setplot noise1
print inoise_spectrum onoise_spectrum > noise_rf.txt
echo "r_source = $&rsrc" >> noise_rf.txt
echo "f_lo = $&flo" >> noise_rf.txt
print all > noise_rf_parts.txt
alter vin acmag=0
{admittances}
.endc
.end
"""

# The X nodes are tied together for AC, so that noise at X reaches both mixer inputs alike
# and cancels at the differential output, as it does in the commutating mixer. Each mixer
# input gets, for AC, the resistance that the commutated node shows the TIAs.
BASEBAND = """\
* noise bench, baseband part: I output noise with phase 0 frozen on
{frozen}
cxtie xdut.x_p xdut.x_n 1u
rcommute_mp xdut.mp commute_mp {r_mp:.6g} noisy=0
ccommute_mp commute_mp 0 10u
rcommute_mn xdut.mn commute_mn {r_mn:.6g} noisy=0
ccommute_mn commute_mn 0 10u
{test_sources}
.csparam fif={{frf-flo}}

* The noise sweep runs first, so that its plots are noise1 and noise2. A test current into
* each TIA input in turn, at 1 kHz, then shows which mixer inputs follow that TIA input.
.control
noise v(out_ip, out_in) vin dec 10 1k 100meg 1
setplot noise1
wrdata noise_bb_sweep.txt onoise_spectrum
print all > noise_bb_parts.txt
echo "f_if = $&fif" > noise_bb_setup.txt
alter vin acmag=0
{transfers}
.endc
.end
"""


def given_parameters(environment):
    """The parameters that a row or --at sets, as .param lines; one that the decks do not use
    is refused rather than dropped."""
    given = []
    for key, value in sorted(environment.items()):
        name = key.removeprefix("SIGNOFF_").lower()
        if not key.startswith("SIGNOFF_") or name in SIGNOFF_OWN:
            continue
        if name not in USED:
            raise MeasureError(f"{name} is set, and the noise bench does not use it (it uses {', '.join(USED)})")
        given.append(f".param {name}={value}")
    return "\n".join(given)


def _admittance_lines():
    """Control lines that drive each mixer input alone at the LO and print its G and C."""
    lines = []
    for mixer_input in MIXER_INPUTS:
        lines += [f"alter itest_{mixer_input} acmag=1",
                  "ac lin 1 $&flo $&flo",
                  f"let g_{mixer_input} = real(1/v(xdut.{mixer_input}))",
                  f"let c_{mixer_input} = imag(1/v(xdut.{mixer_input}))/(2*pi*flo)",
                  f"print g_{mixer_input} c_{mixer_input} >> noise_rf.txt",
                  f"alter itest_{mixer_input} acmag=0"]
    return "\n".join(lines)


def _test_sources():
    return "\n".join(f"itest_{tia} 0 xdut.{tia} dc 0 ac 0" for tia in TIA_INPUTS)


def _transfer_lines():
    """Control lines that drive each TIA input alone and print |v(M)/v(IN)| of both mixer inputs."""
    lines = []
    for index, tia in enumerate(TIA_INPUTS):
        lines.append(f"alter itest_{tia} acmag=1")
        lines.append("ac lin 1 1k 1k")
        for mixer_input in MIXER_INPUTS:
            name = f"{mixer_input}_{tia}"
            lines.append(f"let {name} = mag(v(xdut.{mixer_input})/v(xdut.{tia}))")
            redirect = ">" if index == 0 and mixer_input == MIXER_INPUTS[0] else ">>"
            lines.append(f"print {name} {redirect} noise_switches.txt")
        lines.append(f"alter itest_{tia} acmag=0")
    return "\n".join(lines)


def _freeze(levels, on_phase):
    lines = []
    for phase in PHASES:
        high, low = levels[phase]
        lines.append(f"vfreeze_{phase} xdut.{phase} 0 {high if phase == on_phase else low:.6f}")
    return "\n".join(lines)


def run_ngspice(folder, name, text):
    """Runs one deck in the folder; any error in its log fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"{deck.name} failed ({reason}); see {log}")


def gate_levels(time, vectors, f_lo, periods=10):
    """High and low level of each switch-gate net over its last LO periods."""
    span = periods / f_lo
    keep = time >= time[-1] - span
    levels = {}
    for phase in PHASES:
        values = vectors[phase][keep]
        levels[phase] = (float(np.percentile(values, 90)), float(np.percentile(values, 10)))
        if levels[phase][0] - levels[phase][1] < 0.1:
            raise MeasureError(f"switch-gate net {phase} swings only "
                               f"{levels[phase][0] - levels[phase][1]:.3f} V; is the LO reaching it?")
    return levels


def read_sweep(path):
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


def density_at(frequencies, densities, frequency):
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e-3 * frequency:
        raise MeasureError(f"the noise sweep has no point at {frequency:g} Hz")
    return float(densities[index])


def read_transient(folder):
    """The transient's window and set-up, failing when V_LOB still moves across the window."""
    setup = read_values(folder / "noise_tran_setup.txt")
    require(setup, ("f_lo", "f_rf", "emf", "window"), "noise_tran_setup.txt")
    time, vectors = read_waveform(folder / "noise_tran_wave.txt", ("vi", "vrf", *PHASES, "vlob"))
    time, vectors = last_window(time, vectors, setup["window"])
    moved = drift(vectors["vlob"]) * 1e3
    if abs(moved) > SETTLED_MV:
        raise MeasureError(f"V_LOB moves {moved:.2f} mV across the transient's window, more than "
                           f"{SETTLED_MV:g} mV; the block has not settled")
    return time, vectors, setup


def check_pairs(transfers):
    """With phase 0 on, MP must follow IN_IP and MN must follow IN_IN, and nothing else."""
    for mixer_input in MIXER_INPUTS:
        names = [f"{mixer_input}_{tia}" for tia in TIA_INPUTS]
        require(transfers, names, "noise_switches.txt")
        followed = [tia for tia in TIA_INPUTS
                    if nf.conducting({tia: transfers[f"{mixer_input}_{tia}"]}) == 1]
        if followed != [PAIRS[mixer_input]]:
            found = ", ".join(name.upper() for name in followed) or "no TIA input"
            raise MeasureError(f"mixer input {mixer_input.upper()} follows {found} in the frozen "
                               f"operating point, where it must follow {PAIRS[mixer_input].upper()} alone")


def combine(folder):
    """The figures, from the files the three decks left in the folder."""
    time, vectors, setup = read_transient(folder)
    f_lo, f_rf, emf = setup["f_lo"], setup["f_rf"], setup["emf"]
    f_if = f_rf - f_lo
    out = amplitude(time, vectors["vi"], f_if)
    gain_emf = out / emf

    rf = read_values(folder / "noise_rf.txt")
    inoise, r_source = require(rf, ("inoise_spectrum", "r_source"), "noise_rf.txt")
    f_lnta = nf.lnta_noise_factor(inoise, r_source)

    check_pairs(read_values(folder / "noise_switches.txt"))

    frequencies, densities = read_sweep(folder / "noise_bb_sweep.txt")
    baseband = density_at(frequencies, densities, f_if)
    corner, floor, bound = nf.flicker_corner(frequencies, densities, f_if)
    factor = nf.dsb_noise_factor(f_lnta, baseband, gain_emf, r_source)

    return {
        "nf_dsb_db": nf.to_db(factor),
        "flicker_corner_mhz": corner / 1e6,
        "nf_lnta_db": nf.to_db(f_lnta),
        "baseband_share_pct": 100 * (factor - f_lnta) / (factor - 1),
        "gain_emf_db": db(gain_emf),
        "gain_pins_db": db(out / amplitude(time, vectors["vrf"], f_rf)),
        "baseband_nv_rthz": baseband * 1e9,
        "white_floor_nv_rthz": floor * 1e9,
        "vlob_drift_mv": drift(vectors["vlob"]) * 1e3,
    }, bound


def write_and_run(folder, header, netlist, given=""):
    rig = ROOT / "benches" / "rig.inc"
    lo_drivers = ROOT / "benches" / "lo_drivers.inc"
    # The header's bench include comes after its parameters, so those that a row or --at sets
    # are given again after it, as signoff does at the end of a deck.
    block = BLOCK.format(header=header, given=given, netlist=netlist, rig=rig)

    run_ngspice(folder, "noise_tran", TRANSIENT.format(
        block=block, lo_drivers=lo_drivers, source=SOURCE.format(noisy="")))
    time, vectors, setup = read_transient(folder)
    levels = gate_levels(time, vectors, setup["f_lo"])

    quiet = SOURCE.format(noisy="noisy=0")
    run_ngspice(folder, "noise_rf", RF.format(
        frozen=FROZEN.format(block=block, source=quiet, freeze=_freeze(levels, None)),
        admittances=_admittance_lines()))
    rf = read_values(folder / "noise_rf.txt")
    f_lo, g_mp, c_mp, g_mn, c_mn = require(rf, ("f_lo", "g_mp", "c_mp", "g_mn", "c_mn"), "noise_rf.txt")
    r_mp = nf.commuted_resistance(g_mp, c_mp, f_lo)
    r_mn = nf.commuted_resistance(g_mn, c_mn, f_lo)

    run_ngspice(folder, "noise_bb", BASEBAND.format(
        frozen=FROZEN.format(block=block, source=quiet, freeze=_freeze(levels, "lg0")), r_mp=r_mp, r_mn=r_mn,
        test_sources=_test_sources(), transfers=_transfer_lines()))
    return levels, (r_mp, r_mn)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"noise bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        levels, resistances = write_and_run(folder, header, netlist, given_parameters(os.environ))
        results, bound = combine(folder)
    except MeasureError as error:
        print(f"noise bench: {error}", file=sys.stderr)
        return 1

    print("switch-gate levels, high and low in V:")
    for phase, (high, low) in levels.items():
        print(f"  {phase:6s} {high:.4f} {low:.4f}")
    print("resistance of the commutated node at MP and MN: "
          f"{resistances[0]:.1f} and {resistances[1]:.1f} ohm")
    if bound:
        print("the flicker corner lies below the sweep's first point, which is printed as its bound")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
