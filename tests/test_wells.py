"""Tests of the well-line junction estimate of the dc and transient benches."""

import copy
import os
import re
import subprocess
from pathlib import Path

import pytest

from sorge.kits import load_kit
from sorge.netlist import TopologyError, junction_geometry, load_topology, sized_topology
from sorge.wells import (
    INCLUDE,
    SWEEP_INCLUDE,
    biased_junctions,
    _beta_lines,
    copies_subcircuit,
    junction_kind,
    junction_nets,
    kinds_subcircuit,
    render_include,
    render_sweep_include,
    sweep_kinds,
)

ATTEMPT3 = Path(__file__).parent / "cases" / "sizes" / "attempt3.toml"
KIT = load_kit("ihp-sg13g2")


# junction geometry, as the kit's MOS subcircuit works it out

def test_even_fingers_worked_out():
    # m_ai: 240 um in 24 fingers of 10 um; sources 10 x (2 x 0.34 + 11 x 0.38) = 48.6 um2,
    # drains 10 x 0.38 / 2 x 24 = 45.6 um2
    geometry = junction_geometry(KIT, {"w_um": 240, "l_um": 0.3, "ng": 24})
    assert geometry["as"] == pytest.approx(48.6)
    assert geometry["ad"] == pytest.approx(45.6)
    assert geometry["ps"] == pytest.approx(2 * (10 * 13 + 0.68 + 11 * 0.38))
    assert geometry["pd"] == pytest.approx(10.38 * 24)


def test_odd_fingers_worked_out():
    # one finger of 2.88 um: both sides 2.88 x 0.34 um2
    geometry = junction_geometry(KIT, {"w_um": 2.88, "l_um": 0.13, "ng": 1})
    assert geometry["as"] == geometry["ad"] == pytest.approx(0.9792)
    assert geometry["ps"] == geometry["pd"] == pytest.approx(2 * (2.88 + 0.34))


def test_narrow_finger_is_widened_to_the_kit_minimum():
    geometry = junction_geometry(KIT, {"w_um": 0.2, "l_um": 0.13, "ng": 2})
    assert geometry["as"] == pytest.approx(0.15 * 2 * 0.34)


@pytest.mark.parametrize("fingers, sources, drains", [(1, 1, 1), (2, 2, 1), (3, 2, 2)])
def test_strips_as_the_sky130_schematics_write_them(fingers, sources, drains):
    # every strip 0.29 um long: int((nf + 2)/2) sources and int((nf + 1)/2) drains of 2 um fingers
    geometry = junction_geometry(load_kit("sky130A"), {"w_um": 2.0 * fingers, "l_um": 0.15, "ng": fingers})
    assert geometry["as"] == pytest.approx(sources * 2.0 * 0.29)
    assert geometry["ad"] == pytest.approx(drains * 2.0 * 0.29)
    assert geometry["ps"] == pytest.approx(2 * sources * 2.29)
    assert geometry["pd"] == pytest.approx(2 * drains * 2.29)


# which junctions the bench estimates

def test_every_device_on_a_well_line_gives_two_junctions():
    topology = sized_topology("ihp-sg13g2", ATTEMPT3)
    devices = [d for d in topology["cell"]["crr_frontend"]["devices"]
               if d["kind"] in ("nmos", "pmos") and d["nets"][3] in ("NWL", "PWL")]
    junctions = biased_junctions(topology)
    assert len(junctions) == 2 * len(devices)
    # the eight AI and NC devices and their replica on the n-well line, M_LN and its replica on the p-well line
    assert sum(1 for j in junctions if j[1] == "pnp") == 2 * 9
    assert sum(1 for j in junctions if j[1] == "diode") == 2 * 3


def test_forward_sense_of_each_kind():
    junctions = {j[0]: j for j in biased_junctions(sized_topology("ihp-sg13g2", ATTEMPT3))}
    # a PMOS junction is forward when its diffusion is over the n-well line
    assert junctions["m_ai_ip_s"][2:4] == ("S_AI_IP", "NWL")
    # an NMOS junction is forward when the p-well line is over its diffusion
    assert junctions["m_ln_p_s"][2:4] == ("PWL", "Z_P")


def test_topology_without_well_lines_is_refused():
    topology = copy.deepcopy(sized_topology("ihp-sg13g2", ATTEMPT3))
    del topology["wells"]
    with pytest.raises(TopologyError, match="wells"):
        biased_junctions(topology)


def test_well_lines_without_devices_are_refused():
    topology = copy.deepcopy(sized_topology("ihp-sg13g2", ATTEMPT3))
    topology["wells"]["lines"] = {"NOWHERE": "VSS"}
    with pytest.raises(TopologyError, match="no device"):
        biased_junctions(topology)


# the includes: kit-neutral instances in benches/, the copies in the bench include's subcircuits

def test_committed_include_is_the_generated_one():
    assert INCLUDE.read_text() == render_include(load_topology())


def test_committed_sweep_include_is_the_generated_one():
    assert SWEEP_INCLUDE.read_text() == render_sweep_include(load_topology())


def test_instance_names_the_junctions_nets_in_the_subcircuits_order():
    topology = sized_topology("ihp-sg13g2", ATTEMPT3)
    ports = re.search(r"^\.subckt well_copies (.*)$", copies_subcircuit(KIT, topology), re.M).group(1).split()
    nodes = re.search(r"^xwells (.*) well_copies$", render_include(topology), re.M).group(1).split()
    assert len(ports) == len(nodes) == len(junction_nets(topology))
    # ports keep their names, inner nets go through the block's instance
    for port, node in zip(ports, nodes):
        assert node.removeprefix("xdut.") == port.removeprefix("n_")
    assert "out_ip" in nodes and "xdut.nwl" in nodes and "xdut.out_ip" not in nodes


def test_sweep_holds_one_copy_of_each_kind_in_the_table_order():
    topology = sized_topology("ihp-sg13g2", ATTEMPT3)
    kinds = sweep_kinds(topology)
    assert len(kinds) == len({junction_kind(j) for j in biased_junctions(topology)}) == 8
    table = re.search(r"^wrdata junction_table.txt (.*)$", render_sweep_include(topology), re.M).group(1).split()
    assert table == [f"i(v.xkinds.vfw_{kind})" for kind in kinds] + ["i(v.xkinds.vfw_beta_e)", "i(v.xkinds.vfw_beta_c)"]
    subcircuit = kinds_subcircuit(KIT, topology)
    assert [re.search(rf"^vfw_{kind} ", subcircuit, re.M) is not None for kind in kinds] == [True] * len(kinds)
    nets = re.search(r"^wrdata junction_nets.txt (.*)$", render_sweep_include(topology), re.M).group(1).split()
    assert len(nets) == len(junction_nets(topology))


def test_sweep_resets_before_its_dc_run():
    text = render_sweep_include(load_topology())
    assert text.index("\nreset\n") < text.index("\ndc vfw_sweep ")


def test_junctions_are_driven_from_the_ports():
    text = copies_subcircuit(KIT, sized_topology("ihp-sg13g2", ATTEMPT3))
    assert "v(n_out_ip)-v(n_nwl)" in text
    assert "v(n_pwl)-v(n_z_p)" in text


def test_each_copy_carries_one_junction():
    text = copies_subcircuit(KIT, sized_topology("ihp-sg13g2", ATTEMPT3))
    source = re.search(r"^Xfw_m_ai_ip_s (.*)$", text, re.M).group(1)
    drain = re.search(r"^Xfw_m_ai_ip_d (.*)$", text, re.M).group(1)
    assert "as=48.6p" in source and "ad=1e-06p" in source
    assert "ad=45.6p" in drain and "as=1e-06p" in drain


def test_meters_sit_in_the_wells():
    # a PMOS copy's meter runs from its n-well to 0 V, an NMOS copy's from the source that
    # sets the p-well's voltage into the well, so no channel current passes either
    text = copies_subcircuit(KIT, sized_topology("ihp-sg13g2", ATTEMPT3))
    assert re.search(r"^vfw_m_ai_ip_s fwb_m_ai_ip_s 0 0$", text, re.M)
    assert re.search(r"^Xfw_m_ai_ip_s 0 fwa_m_ai_ip_s fwa_m_ai_ip_s fwb_m_ai_ip_s sg13_lv_pmos ", text, re.M)
    assert re.search(r"^vfw_m_ln_p_s fwa_m_ln_p_s fwb_m_ln_p_s 0$", text, re.M)
    assert re.search(r"^Xfw_m_ln_p_s fwa_m_ln_p_s 0 0 fwb_m_ln_p_s sg13_lv_nmos ", text, re.M)


# the reference PNP's current gain against the model's own temperature law

@pytest.mark.parametrize("temperature", [-40, 27])
def test_reference_pnp_gain_against_its_temperature_law(tmp_path, temperature):
    # pnpMPA_mod at hbt_typ: bf 1.10, xtb 2.44, so beta = 1.10 (T / 300.15 K)^2.44, which is
    # 0.594 at -40 C. At a fixed 0.6 V the device carried 7 pA there, and the 1 pA/V of gmin
    # across its junctions read the gain as 0.514.
    deck = [f"* reference PNP at {temperature} C",
            f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ",
            f".temp {temperature}", *_beta_lines(KIT),
            ".control", "op", "print i(vfw_beta_e) i(vfw_beta_c)", ".endc", ".end"]
    (tmp_path / "beta.sp").write_text("\n".join(deck) + "\n")
    output = subprocess.run(["ngspice", "-b", "beta.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    values = dict(re.findall(r"^i\((vfw_beta_[ec])\)\s*=\s*(\S+)", output, re.M))
    emitter, collector = -float(values["vfw_beta_e"]), -float(values["vfw_beta_c"])
    assert 0.8e-6 < emitter < 1.5e-6
    expected = 1.10 * ((temperature + 273.15) / 300.15) ** 2.44
    assert collector / (emitter - collector) == pytest.approx(expected, rel=0.01)
