"""Tests of the drawn mixer_quad layout."""

from collections import Counter
from pathlib import Path

import gdstk
import pytest

from sorge.checks.shield import check_shield
from sorge.kits import layer, load_kit, rule
from sorge.layout import write_layouts
from sorge.layout.mos import interdigitated
from sorge.netlist import sized_topology

KIT = load_kit("ihp-sg13g2")
ATTEMPT3 = Path(__file__).parent / "cases" / "sizes" / "attempt3.toml"
TOPOLOGY = sized_topology("ihp-sg13g2", ATTEMPT3)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    paths = write_layouts(KIT, out_dir=tmp_path_factory.mktemp("layout"), topology=TOPOLOGY)
    assert [path.name for path in paths] == ["mixer_quad.gds"]
    return paths[0]


@pytest.fixture(scope="module")
def top(gds):
    tops = gdstk.read_gds(gds).top_level()
    assert len(tops) == 1
    return tops[0]


def shapes(cell, name):
    number, datatype = layer(KIT, name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_single_top_cell(top):
    assert top.name == "mixer_quad"
    assert top.references == []


def test_every_port_labelled_on_metal(top):
    found = {}
    for metal in METALS:
        number, datatype = layer(KIT, f"{metal}_text")
        for label in top.labels:
            if (label.layer, label.texttype) == (number, datatype):
                on_metal = gdstk.inside([label.origin], shapes(top, metal))[0]
                on_pin = gdstk.inside([label.origin], shapes(top, f"{metal}_pin"))[0]
                if on_metal and on_pin:
                    found.setdefault(label.text, set()).add(metal)
    ports = TOPOLOGY["cell"]["mixer_quad"]["ports"]
    assert set(found) == set(ports)
    for net in ("LO0", "LO90", "LO180", "LO270"):
        assert found[net] == {"Metal5"}


def test_lo_shield_check_passes(gds):
    assert check_shield(gds) == []


def test_geometry_on_grid(top):
    step = round(rule(KIT, "grid") * 1000)
    points = [point for polygon in top.polygons for point in polygon.points]
    points += [label.origin for label in top.labels]
    off = [point for point in points for value in point if round(value * 1000) % step]
    assert off == []


def test_devices_match_topology(top):
    devices = TOPOLOGY["cell"]["mixer_quad"]["devices"]
    sizes = [TOPOLOGY["size"][device["size"]] for device in devices]
    gates = gdstk.boolean(shapes(top, "GatPoly"), shapes(top, "Activ"), "and")
    assert len(gates) == sum(size["ng"] for size in sizes)

    measured = Counter()
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert gate.area() == pytest.approx((x1 - x0) * (y1 - y0))
        measured[(round(x1 - x0, 3), round(y1 - y0, 3))] += 1
    expected = Counter()
    for size in sizes:
        expected[(size["l_um"], round(size["w_um"] / size["ng"], 3))] += size["ng"]
    assert measured == expected


@pytest.mark.parametrize("fingers", [1, 4, 5, 10])
def test_interdigitated_pair_shares_sources(fingers):
    strips, gates = interdigitated(("MP", "LO0"), ("MN", "LO180"), "BIP", fingers)
    assert Counter(gates) == {"LO0": fingers, "LO180": fingers}
    assert strips[1::2] == ["BIP"] * fingers
    for index, gate in enumerate(gates):
        drain = {"LO0": "MP", "LO180": "MN"}[gate]
        assert drain in strips[index:index + 2] and "BIP" in strips[index:index + 2]
