"""The bench include of sorge/rig.py, and every bench's use of it."""

import math
import subprocess

import pytest

from sorge import ROOT, rig
from sorge.kits import load_kit
from sorge.netlist import load_topology, sized_topology
from sorge.measure.noise import given_parameters
from sorge.measure.values import MeasureError, read_values
from sorge.sizing.equations import conversion_gain_db
from sorge.spec import load_spec

CASES = ROOT / "tests" / "cases"
ATTEMPT3 = CASES / "sizes" / "attempt3.toml"
IDEAL = "tests/cases/ideal_crr/signoff.toml"
BLOCK = "signoff/crr_sg13g2.toml"
LO_2G = ROOT / "build" / "tests" / "lo_2g"


def test_parameters_of_the_default_spec():
    expected = {"flo": 1.3e9, "frf": 1.31e9, "frf2": 1.311e9, "rsrc": 50.0, "cload": 0.5e-12,
                "ibias_a": 10e-6, "ptone_dbm": -60.0, "pgrid_dbm": -70.0, "tsettle": 300e-9, "opsweep": 1}
    found = rig.parameters(load_spec(ROOT / "specs" / "crr_lband.toml"), load_topology(kit="ihp-sg13g2"))
    assert list(found) == list(rig.PARAMETERS)
    assert found == pytest.approx(expected, rel=1e-12)


def test_each_kit_waits_its_own_settling_time():
    spec = load_spec(ROOT / "specs" / "crr_lband.toml")
    assert rig.parameters(spec, load_topology(kit="sky130A"))["tsettle"] == pytest.approx(1000e-9)


def test_sky130_solves_its_operating_point_directly():
    spec = load_spec(ROOT / "specs" / "crr_lband.toml")
    assert rig.parameters(spec, load_topology(kit="sky130A"))["opsweep"] == 0


def test_include_holds_the_parameters_and_the_kit_subcircuits():
    text = rig.render(load_spec(CASES / "spec" / "lo_2g.toml"), load_kit("ihp-sg13g2"), sized_topology("ihp-sg13g2", ATTEMPT3))
    assert (".param flo=2e+09 frf=2.01e+09 frf2=2.011e+09 rsrc=50 cload=5e-13 ibias_a=1e-05 "
            "ptone_dbm=-60 pgrid_dbm=-70 tsettle=3e-07 opsweep=1") in text.splitlines()
    for name in ("lo_buffer", "pad_esd", "reference_mirror"):
        assert f".subckt {name} " in text and f".ends {name}" in text
    assert "sg13_lv_nmos" in text and "diodevss_2kv" in text


# parameters that a row or --at gives the noise bench

def test_a_given_parameter_follows_the_header():
    assert given_parameters({"SIGNOFF_FLO": "2g", "SIGNOFF_PTONE_DBM": "-66"}) == ".param flo=2g\n.param ptone_dbm=-66"


def test_signoffs_own_settings_and_other_variables_are_no_parameters():
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "",
                   "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d", "SIGNOFF_PROCESS": "tt",
                   "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ", "PATH": "/bin", "FLO": "9"}
    assert given_parameters(environment) == ""


@pytest.mark.parametrize("name", ["FRF2", "PGRID_DBM", "TSTOP"])
def test_a_parameter_the_noise_bench_does_not_use_is_refused(name):
    with pytest.raises(MeasureError, match=f"{name.lower()} is set, and the noise bench does not use it"):
        given_parameters({f"SIGNOFF_{name}": "1"})


# a specification for a 2 GHz LO, through every bench

def _signoff(config, bench, out, *extra):
    return subprocess.Popen(["signoff", "sim", config, bench, "--corner", "tt", "-D", f"bench={LO_2G}",
                             "--out", str(LO_2G / out), *extra], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def lo_2g():
    rig.write(load_spec(CASES / "spec" / "lo_2g.toml"), load_kit("ihp-sg13g2"), sized_topology("ihp-sg13g2"), LO_2G)
    runs = {
        "twotone": _signoff(IDEAL, "twotone", "twotone"),
        "ifbw": _signoff(IDEAL, "ifbw", "ifbw"),
        "noise": _signoff(IDEAL, "noise", "noise", "--at", "ptone_dbm=-66"),
        "dc": _signoff(BLOCK, "dc", "dc"),
        "startup": _signoff(BLOCK, "startup", "startup", "--at", "tramp=1u", "--at", "ref=1"),
        "biasstep": _signoff(BLOCK, "biasstep", "biasstep", "--at", "bstep=1"),
    }
    folders = {}
    for bench, run in runs.items():
        output, _ = run.communicate(timeout=900)
        # the bias-step rows also run at a supply of their own, in a folder of its own
        found = sorted((LO_2G / bench / "spec" / bench).glob("tt*"), key=lambda path: len(path.name))
        assert found, f"{bench} left no run folder:\n{output}"
        folders[bench] = (found[0], output)
    return folders


@pytest.mark.parametrize("bench", ["twotone", "ifbw", "noise", "dc", "startup", "biasstep"])
def test_every_bench_runs_at_the_specifications_lo(lo_2g, bench):
    folder, output = lo_2g[bench]
    setup = read_values(folder / "bench_setup.txt")
    assert setup["f_lo"] == pytest.approx(2e9) and setup["f_rf1"] == pytest.approx(2.01e9), output
    assert setup["f_rf2"] == pytest.approx(2.011e9) and setup["r_source"] == pytest.approx(50)
    assert setup["c_load"] == pytest.approx(0.5e-12) and setup["i_bias"] == pytest.approx(10e-6)


@pytest.mark.parametrize("bench, setup", [("twotone", "twotone_setup.txt"), ("ifbw", "ifbw_setup.txt"),
                                          ("noise", "noise_tran_setup.txt")])
def test_the_lo_driven_benches_take_the_lo(lo_2g, bench, setup):
    folder, output = lo_2g[bench]
    assert read_values(folder / setup)["f_lo"] == pytest.approx(2e9), output


def test_the_stand_in_keeps_its_gain_at_the_other_lo(lo_2g):
    # the stand-in's switches are ideal, so its gain does not depend on the LO
    folder, output = lo_2g["twotone"]
    gain = read_values_from_log(folder / "post.log", "gain_db")
    assert gain == pytest.approx(conversion_gain_db(30e-3, 2000.0), abs=0.3), output


def test_a_level_given_with_at_reaches_the_noise_bench(lo_2g):
    folder, output = lo_2g["noise"]
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-66 / 10))
    assert read_values(folder / "noise_tran_setup.txt")["emf"] == pytest.approx(emf, rel=1e-5), output


def test_a_parameter_the_noise_bench_does_not_use_stops_its_run(lo_2g):
    done = subprocess.run(["signoff", "sim", IDEAL, "noise", "--corner", "tt", "--at", "frf2=2.2g", "-D", f"bench={LO_2G}",
                           "--out", str(LO_2G / "noise_frf2")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert "frf2 is set, and the noise bench does not use it" in done.stdout + done.stderr


def read_values_from_log(path, name):
    values = [float(line.split("=")[1]) for line in path.read_text().splitlines()
              if line.split("=")[0].strip() == name]
    assert len(values) == 1
    return values[0]


def test_the_pin_over_vdd_is_the_pad_diode_at_the_reference_current(lo_2g):
    # At the ramp's start VDD is 0 and the ideal 10 uA leaves through the pad's diode to VDD:
    # n V_T ln(I / (I_S A)) of diodevdd_mod (I_S 4.911e-19 A, n 1.04, area 35) at 27 C.
    folder, output = lo_2g["startup"]
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    expected = 1.04 * thermal * math.log(10e-6 / (4.911e-19 * 35)) * 1e3
    assert expected == pytest.approx(728, abs=1)
    assert read_values_from_log(folder / "post.log", "pin_over_vdd_mv") == pytest.approx(expected, rel=0.02), output


def test_the_supply_current_is_vdds_current_and_the_reference(lo_2g):
    # the reference current's parameter must not be read as the IBIAS node's voltage
    folder, output = lo_2g["dc"]
    nodes = read_values(folder / "dc_nodes.txt")
    expected = (-nodes["vdd#branch"] + read_values(folder / "bench_setup.txt")["i_bias"]) * 1e3
    assert read_values_from_log(folder / "run.log", "idd_ma") == pytest.approx(expected, rel=1e-6), output
    assert 1.0 < expected < 2.5
