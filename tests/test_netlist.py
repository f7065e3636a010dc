"""Tests of the netlist writer and the kit lookup."""

import copy
import re

import pytest

from sorge import ROOT
from sorge.cli import main
from sorge.kits import UnknownKit, known_kits, load_kit
from sorge.netlist import (
    TopologyError,
    _check_topology,
    load_topology,
    mim_geometry,
    render,
    resistor_geometry,
    sized_topology,
    write_netlist,
)

KIT = load_kit("ihp-sg13g2")
# the sizes of attempt 3, so that these tests hold one fixed design
ATTEMPT3 = ROOT / "tests" / "cases" / "sizes" / "attempt3.toml"
TOPOLOGY = sized_topology("ihp-sg13g2", ATTEMPT3)


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, name
    return match.group(1).split(), match.group(2)


# kit lookup

def test_unknown_kit_lists_the_known_ones():
    with pytest.raises(UnknownKit) as error:
        load_kit("nokit")
    assert "nokit" in str(error.value)
    for name in known_kits():
        assert name in str(error.value)


def test_cli_unknown_kit_writes_nothing(tmp_path, capsys, monkeypatch):
    before = {path: path.stat().st_mtime_ns for path in (ROOT / "build").rglob("*")} if (ROOT / "build").exists() else {}
    assert main(["netlist", "--kit", "nokit"]) == 2
    assert "known kits: ihp-sg13g2" in capsys.readouterr().err
    assert not (ROOT / "build" / "nokit").exists()
    after = {path: path.stat().st_mtime_ns for path in (ROOT / "build").rglob("*")} if (ROOT / "build").exists() else {}
    assert after == before


# the written block

def test_every_device_once_with_kit_names(tmp_path):
    text = write_netlist(KIT, tmp_path, TOPOLOGY).read_text()
    topology = TOPOLOGY
    for cell_name, cell in topology["cell"].items():
        ports, body = subcircuit(text, cell_name)
        assert ports == cell["ports"]
        lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
        assert len(lines) == len(cell.get("devices", [])) + len(cell.get("instances", []))
        for device in cell.get("devices", []):
            found = [line for line in lines if line.split()[0] == "X" + device["role"]]
            assert len(found) == 1, device["role"]
            model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "resistor": "rppd",
                     "resistor_high": "rhigh", "mim": "cap_cmim"}[device["kind"]]
            assert f" {model} " in found[0] + " "


def test_no_multiplier_and_no_ideal_element():
    text = render(KIT, TOPOLOGY)
    for line in text.splitlines():
        if line and line[0].upper() in "XMRCLVIEGFHBD":
            assert not re.search(r"\bm\s*=", line, re.I), line
            assert line[0].upper() == "X", line


def test_mixer_quad_precedes_its_use():
    text = render(KIT, TOPOLOGY)
    assert text.index(".subckt mixer_quad") < text.index(".subckt crr_frontend")


def test_geometry_worked_out():
    # rppd: (4000 - 70) / 256.9 = 15.298 um, on the 5 nm grid
    assert resistor_geometry(KIT, "resistor", 4000) == {"w_um": 1.0, "l_um": 15.3}
    # cap_cmim: 1.5 s^2 + 4 * 0.04 s = 600 fF gives s = 19.947 um, on the grid
    assert mim_geometry(KIT, 0.6) == {"w_um": 19.945, "l_um": 19.945}
    # R_FB of 16 kohm: (16000 - 70) / 256.9 = 62.009 um
    text = render(KIT, TOPOLOGY)
    assert re.search(r"^XR_FB_IP OUT_IP IN_IP VSS rppd w=1.0u l=62.01u", text, re.M)


def test_resistor_below_its_end_resistance_fails():
    with pytest.raises(TopologyError):
        resistor_geometry(KIT, "resistor", 50)


# topology errors

@pytest.mark.parametrize("damage, message", [
    (lambda cell: cell["devices"].append(dict(cell["devices"][0])), "appears twice"),
    (lambda cell: cell["devices"][0].update(kind="bjt"), "unknown kind"),
    (lambda cell: cell["devices"][0]["nets"].pop(), r"needs \d nets"),
    (lambda cell: cell["devices"][0].update(size="m_none"), "unknown size"),
])
def test_damaged_topology_fails(damage, message):
    topology = copy.deepcopy(load_topology())
    damage(topology["cell"]["crr_frontend"])
    with pytest.raises(TopologyError, match=message):
        _check_topology(topology)


def test_instance_net_count_checked():
    topology = copy.deepcopy(load_topology())
    topology["cell"]["crr_frontend"]["instances"][0]["nets"].pop()
    with pytest.raises(TopologyError, match="wrong net count"):
        _check_topology(topology)


@pytest.mark.parametrize("damage, message", [
    (lambda choices: choices.pop("m_tia"), "choice.m_tia is missing"),
    (lambda choices: choices["m_lp"].update(gm_id=0), "choice.m_lp.gm_id"),
    (lambda choices: choices["m_ln"].update(l_um="0.13"), "choice.m_ln.l_um"),
    (lambda choices: choices["m_switch"].update(fingers=[8, 4]), "choice.m_switch.fingers"),
    (lambda choices: choices["m_shift"].update(fingers=[0, 4]), "choice.m_shift.fingers"),
    (lambda choices: choices["m_shift"].update(fingers=[1.5, 4]), "choice.m_shift.fingers"),
    (lambda choices: choices["r_fb"].update(start_ohm=70000), "choice.r_fb.start_ohm"),
    (lambda choices: choices["c_fb"].pop("pole_mhz"), "choice.c_fb.pole_mhz"),
])
def test_damaged_choice_fails(damage, message):
    topology = copy.deepcopy(load_topology())
    damage(topology["choice"])
    with pytest.raises(TopologyError, match=message):
        _check_topology(topology)


def test_sizes_file_missing_or_short(tmp_path):
    with pytest.raises(TopologyError, match="no sizes; sorge design writes them"):
        sized_topology("ihp-sg13g2", tmp_path / "sizes.toml")
    short = tmp_path / "short.toml"
    short.write_text(ATTEMPT3.read_text().replace("[r_fb]\nr_ohm = 16000", "[r_fb]\nr_ohm = -16000"))
    with pytest.raises(TopologyError, match="r_fb.r_ohm of crr_frontend's R_FB_IP"):
        sized_topology("ihp-sg13g2", short)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[m_lp\nw_um = ")
    with pytest.raises(TopologyError, match="garbled sizes file"):
        sized_topology("ihp-sg13g2", garbled)


def test_garbled_topology_fails(tmp_path):
    path = tmp_path / "topology.toml"
    path.write_text("[size.m_lp\nw_um = ")
    with pytest.raises(Exception):
        load_topology(path)


def test_bias_stays_within_the_rails():
    # no port or net below VSS: the block has no V_NEG since attempt 3
    text = render(KIT, TOPOLOGY)
    ports, body = subcircuit(text, "crr_frontend")
    assert "VNEG" not in ports
    assert not re.search(r"\bVNEG\b", body)


def test_bodies_on_the_well_lines():
    devices = {d["role"]: d for d in load_topology()["cell"]["crr_frontend"]["devices"]}
    for role, device in devices.items():
        if device["kind"] == "pmos" and role.startswith(("M_AI_", "M_NC_")) and role != "M_AI_SINK":
            assert device["nets"][3] == "NWL", role
    for role in ("M_LN_P", "M_LN_N", "M_LN_REP"):
        assert devices[role]["nets"][3] == "PWL", role
    # the replica's sink and its reference share one gate, driven by the sink's amplifier
    assert devices["M_AI_SINK"]["nets"][1] == devices["M_NREF"]["nets"][1] == "NG"


# one topology, both kits

def test_one_topology_renders_both_kits_with_their_device_names():
    texts = {
        "ihp-sg13g2": render(KIT, TOPOLOGY),
        "sky130A": render(load_kit("sky130A"),
                          sized_topology("sky130A", ROOT / "tests" / "cases" / "sizes" / "sky130_lengths.toml")),
    }
    for name, text in texts.items():
        devices = load_kit(name)["devices"]
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
        for cell in TOPOLOGY["cell"].values():
            for device in cell.get("devices", []):
                line = lines.get("X" + device["role"])
                assert line is not None, (name, device["role"])
                assert f" {devices[device['kind']]} " in line, (name, line)
    # the reference loop's start-up is drawn on SKY130 alone
    for role in ("XM_SU", "XM_SUP", "XM_SUD"):
        assert f"\n{role} " in texts["sky130A"] and f"\n{role} " not in texts["ihp-sg13g2"]


def test_a_kit_table_sets_an_entry_on_its_kit_alone():
    for name, length, fingers in (("ihp-sg13g2", 0.13, [1, 30]), ("sky130A", 0.15, [1, 80])):
        choice = load_topology(choices=True, kit=name)["choice"]["m_shift"]
        assert (choice["l_um"], choice["fingers"]) == (length, fingers)
        assert "sky130A" not in choice and "ihp-sg13g2" not in choice


def test_a_topology_for_an_unknown_kit_is_refused():
    with pytest.raises(TopologyError, match="unknown kit 'nokit'"):
        load_topology(kit="nokit")


def test_a_device_under_the_kits_least_size_stops():
    topology = copy.deepcopy(TOPOLOGY)
    # attempt 3's 0.13 um devices are legal on ihp-sg13g2 and under SKY130's 0.15 um
    with pytest.raises(TopologyError, match="under sky130A's least L 0.15 um"):
        render(load_kit("sky130A"), topology)
    topology["size"]["m_sink"]["w_um"] = 0.29
    with pytest.raises(TopologyError, match="M_.*in 2 fingers"):
        render(KIT, topology)


def test_sky130_resistor_and_mim_fits_by_hand():
    kit = load_kit("sky130A")
    # 100 ohm of plain poly at 51.06 ohm/um: 1.958 um, on the 5 nm grid
    assert resistor_geometry(kit, "resistor", 100) == {"w_um": 1.0, "l_um": 1.96}
    # 4 pF of cap_mim_m3_1: 2.0 s^2 + 0.596 s = 4000 fF gives s = 44.57 um
    assert mim_geometry(kit, 4.0)["w_um"] == pytest.approx(44.575, abs=0.005)
