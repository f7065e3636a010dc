"""Tests of the kit files' layers against the layer properties of the installed PDKs."""

import re
import xml.etree.ElementTree as ElementTree

import pytest

from sorge.kits import expand, load_kit

LAYER_PROPERTIES = {
    "sky130A": "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp",
    "ihp-sg13g2": "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
}


def pdk_layers(path):
    """Layer and datatype of every named entry, by its name less the " - 68/20" that sky130A adds."""
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        source = re.match(r"(\d+)/(\d+)", entry.findtext("source") or "")
        if entry.findtext("name") and source:
            layers[entry.findtext("name").split(" - ")[0]] = [int(source[1]), int(source[2])]
    return layers


def pdk_name(key, layers):
    # sky130A writes the purpose after a dot, ihp-sg13g2 after an underscore, and none is drawing
    name = key.replace("_", ".")
    if "." not in name and f"{name}.drawing" in layers:
        return f"{name}.drawing"
    return name


@pytest.mark.parametrize("kit_name", sorted(LAYER_PROPERTIES))
def test_every_kit_layer_has_the_pdk_number(kit_name):
    layers = pdk_layers(expand(LAYER_PROPERTIES[kit_name]))
    kit_layers = load_kit(kit_name)["layers"]
    wrong = {key: (numbers, layers.get(pdk_name(key, layers)))
             for key, numbers in kit_layers.items() if layers.get(pdk_name(key, layers)) != numbers}
    assert kit_layers and wrong == {}
