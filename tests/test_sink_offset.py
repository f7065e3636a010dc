"""The replica's sink loop at ss_cold with a raised input offset of its amplifier."""

import subprocess

import pytest

from sorge import ROOT

CONFIG = "tests/cases/sink_offset/signoff.toml"
NETLIST = ROOT / "build" / "ihp-sg13g2" / "crr_frontend.spice"
AMPLIFIER_INPUT = "XM_SA_A SAD IBIAS SAT SAT "
SUPPLY_LIMIT_MA = 2.5

# a source in series with M_SA_A's gate: the loop settles with the IBIAS pin this far further
# under V_AIB. 12 mV latched the loop of the design of ce645eb; 40 mV is 14 times the random
# offset's spread over 100 draws at ss_cold (doc/bias.rst)
OFFSETS = {"12mv": "12m", "40mv": "40m"}


def _copy(folder, offset):
    text = NETLIST.read_text()
    assert text.count(AMPLIFIER_INPUT) == 1, "M_SA_A's instance line has changed"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crr_frontend.spice").write_text(
        text.replace(AMPLIFIER_INPUT, f"VOS_SA SA_GATE IBIAS {offset}\nXM_SA_A SAD SA_GATE SAT SAT "))


def _signoff(folder, bench, *extra):
    return subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", "ss_cold", "-D", f"dut={folder}",
                             "--out", str(folder / bench), *extra], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def _printed(path, name):
    values = [float(line.split("=")[1]) for line in path.read_text().splitlines() if line.split("=")[0].strip() == name]
    assert len(values) == 1, f"{path} prints {name} {len(values)} times"
    return values[0]


@pytest.fixture(scope="module")
def runs():
    started = {}
    for name, offset in OFFSETS.items():
        folder = ROOT / "build" / "tests" / f"sink_offset_{name}"
        _copy(folder, offset)
        started[name, "dc"] = (folder, _signoff(folder, "dc"))
        started[name, "startup"] = (folder, _signoff(folder, "startup", "--at", "tramp=1u", "--at", "ref=1"))
    found = {}
    for (name, bench), (folder, run) in started.items():
        output, _ = run.communicate(timeout=600)
        runs = list((folder / bench / "spec" / bench).glob("ss_cold*"))
        assert len(runs) == 1, f"{bench} left {len(runs)} run folders:\n{output}"
        found[name, bench] = (runs[0], output)
    return found


@pytest.mark.parametrize("name", OFFSETS)
def test_the_copy_holds_the_source(runs, name):
    folder, _ = runs[name, "dc"]
    assert "VOS_SA SA_GATE IBIAS" in (folder / "cells.spice").read_text()


@pytest.mark.parametrize("name", OFFSETS)
def test_power_up_keeps_the_supply_row(runs, name):
    folder, output = runs[name, "dc"]
    assert _printed(folder / "run.log", "idd_ma") <= SUPPLY_LIMIT_MA, output


@pytest.mark.parametrize("name", OFFSETS)
def test_ramp_keeps_the_supply_row(runs, name):
    folder, output = runs[name, "startup"]
    assert (folder / "post.log").is_file(), output
    assert _printed(folder / "post.log", "idd_end_ma") <= SUPPLY_LIMIT_MA, output
