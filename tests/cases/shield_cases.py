"""Small LO shield layouts for tests/test_shield_check.py, written with gdstk."""

from pathlib import Path

import gdstk

from sorge.kits import layer, load_kit

CELL = "shield_case"
LO_ROWS = (("LO0", 0.0), ("LO90", 2.0), ("LO180", 4.0), ("LO270", 6.0))

LO_WIDTH = 0.5
DROP_X = 19.5
VIA = 0.19
ENDCAP = 0.05
# landing endcap plus Metal4 space, the hole the drop needs in the shield
DROP_HOLE = 0.26
SHIELD = (-1.0, -1.2, 22.0, 7.2)
TIE_X = -0.5
TIE_YS = (-0.9, 1.0, 3.0, 5.0, 6.9)


def _box(kit, name, x0, y0, x1, y1):
    number, datatype = layer(kit, name)
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


def _square(kit, name, x, y, half):
    return _box(kit, name, x - half, y - half, x + half, y + half)


def _label(kit, name, text, x, y):
    number, datatype = layer(kit, name)
    return gdstk.Label(text, (x, y), layer=number, texttype=datatype)


def _stack(kit, cell, x, y, top_via):
    """Vias and pads from Metal1 up to the given via, all centred on one point."""
    half = VIA / 2
    for index in range(1, top_via + 1):
        cell.add(_square(kit, f"Via{index}", x, y, half))
        cell.add(_square(kit, f"Metal{index}", x, y, half + ENDCAP))
    cell.add(_square(kit, f"Metal{top_via + 1}", x, y, half + ENDCAP))


def write_case(
    directory,
    name="clean",
    shield=True,
    tie="VSS",
    lo_labels=tuple(label for label, _ in LO_ROWS),
    ground_label=True,
    wide_hole=None,
    slit=None,
    lo_to_shield=None,
):
    """Writes one case and returns its path.

    tie is the net the shield's Via3 stacks land on: "VSS", another label such as
    "VDD", or None for a floating shield. wide_hole is (LO label, um) for a shield
    hole around that drop grown from the Via4 by other than DROP_HOLE. slit is
    (LO label, width in um) for a cut across the shield under the middle of that
    segment. lo_to_shield names an LO net that gets an extra Via4 down into the shield.
    """
    kit = load_kit("ihp-sg13g2")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)

    # LO routes on Metal5 with pins at the left end
    for label, y in LO_ROWS:
        right = DROP_X + VIA / 2 + ENDCAP
        cell.add(_box(kit, "Metal5", 0.0, y - LO_WIDTH / 2, right, y + LO_WIDTH / 2))
        cell.add(_box(kit, "Metal5_pin", 0.0, y - LO_WIDTH / 2, LO_WIDTH, y + LO_WIDTH / 2))
        if label in lo_labels:
            kind = "Metal5_text" if label in ("LO0", "LO180") else "Metal5_pin"
            cell.add(_label(kit, kind, label, LO_WIDTH / 2, y))

    # drop to the switch gate
    for label, y in LO_ROWS:
        _stack(kit, cell, DROP_X, y, 4)
        cell.add(_square(kit, "Cont", DROP_X, y, 0.08))
        cell.add(_box(kit, "GatPoly", DROP_X - 0.15, y - 0.065, 21.3, y + 0.065))
        cell.add(_box(kit, "Activ", 20.5, y - 0.6, 21.0, y + 0.6))
        for side in (-0.35, 0.35):
            cell.add(_square(kit, "Cont", 20.75, y + side, 0.08))
            cell.add(_square(kit, "Metal1", 20.75, y + side, 0.13))
        # source to the right ground rail
        cell.add(_box(kit, "Metal1", 20.62, y + 0.25, 22.5, y + 0.45))

    # ground rails and bus on Metal1
    cell.add(_box(kit, "Metal1", 22.1, -2.0, 22.5, 7.3))
    cell.add(_box(kit, "Metal1", -0.7, -2.0, 22.5, -1.6))
    if ground_label:
        cell.add(_label(kit, "Metal1_text", "VSS", 11.0, -1.8))
    if tie == "VSS":
        cell.add(_box(kit, "Metal1", -0.7, -2.0, -0.3, 7.3))
    elif tie is not None:
        cell.add(_box(kit, "Metal1", -0.7, -1.4, -0.3, 7.3))
        cell.add(_label(kit, "Metal1_text", tie, TIE_X, 7.0))

    # shield on Metal4 with a hole around each drop
    if shield:
        plate = gdstk.rectangle(SHIELD[:2], SHIELD[2:])
        holes = dict.fromkeys(dict(LO_ROWS), DROP_HOLE)
        if wide_hole is not None:
            holes[wide_hole[0]] = wide_hole[1]
        cuts = []
        for label, y in LO_ROWS:
            grow = VIA / 2 + holes[label]
            cuts.append(gdstk.rectangle((DROP_X - grow, y - grow), (DROP_X + grow, y + grow)))
        if slit is not None:
            slit_label, width = slit
            y = dict(LO_ROWS)[slit_label]
            cuts.append(gdstk.rectangle((10.0, y - 0.6), (10.0 + width, y + 0.6)))
        number, datatype = layer(kit, "Metal4")
        for polygon in gdstk.boolean(plate, cuts, "not", layer=number, datatype=datatype):
            cell.add(polygon)

    # shield ties through Via3..Via1
    if tie is not None:
        for y in TIE_YS:
            _stack(kit, cell, TIE_X, y, 3)

    if lo_to_shield is not None:
        y = dict(LO_ROWS)[lo_to_shield]
        cell.add(_square(kit, "Via4", 5.0, y, VIA / 2))

    path = Path(directory) / f"{name}.gds"
    library.write_gds(path)
    return path
