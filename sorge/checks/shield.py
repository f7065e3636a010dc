"""LO shield check: every Metal5 LO route must run over Metal4 of the VSS net.

The cell is flattened and its nets are extracted with KLayout from the diffusion and
gate poly up through the metal stack. The LO nets and the ground net are found from
the labels of the top cell, and every part of an LO net's Metal5 that lies over no
ground Metal4 is reported, except around the LO net's own Via4 drops.
"""

from pathlib import Path

import klayout.db as db

from sorge.kits import layer, load_kit

LO_LABELS = ("LO0", "LO90", "LO180", "LO270")
GROUND_LABEL = "VSS"

# Around its drop the LO route leaves the shield, because the LO net's own Metal4 landing
# (Via4 endcap Vn_c1 = 0.05 um) must keep the Metal4 space Mn_b = 0.21 um to the shield.
DROP_MARGIN_UM = 0.26

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = (
    ("Via1", "Metal1", "Metal2"),
    ("Via2", "Metal2", "Metal3"),
    ("Via3", "Metal3", "Metal4"),
    ("Via4", "Metal4", "Metal5"),
    ("TopVia1", "Metal5", "TopMetal1"),
)


class _Nets:
    """Flat connectivity of one cell, from diffusion and gate poly to TopMetal1."""

    def __init__(self, layout, cell, kit):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.extractor.threads = 1
        self.layers = {}

        def make(name):
            number, datatype = layer(kit, name)
            region = self.extractor.make_layer(layout.layer(number, datatype), name)
            self.layers[name] = region
            return region

        # device layers
        active = make("Activ")
        poly = make("GatPoly")
        contact = make("Cont")
        diffusion = active - poly
        self.extractor.register(diffusion, "diffusion")
        for conductor in (diffusion, poly, contact):
            self.extractor.connect(conductor)
        self.extractor.connect(contact, diffusion)
        self.extractor.connect(contact, poly)

        # metal stack
        for name in METALS:
            self.extractor.connect(make(name))
        self.extractor.connect(contact, self.layers["Metal1"])
        for via, lower, upper in VIAS:
            region = make(via)
            self.extractor.connect(region)
            self.extractor.connect(region, self.layers[lower])
            self.extractor.connect(region, self.layers[upper])

        self.extractor.extract_netlist()
        self.circuit = self.extractor.netlist().top_circuit()

    def probe(self, metal, point):
        net = self.extractor.probe_net(self.layers[metal], point)
        return net.cluster_id if net is not None else None

    def nets(self):
        return [net.cluster_id for net in self.circuit.each_net()] if self.circuit else []

    def shapes(self, net_id, layer_name):
        net = self.circuit.net_by_cluster_id(net_id)
        return self.extractor.shapes_of_net(net, self.layers[layer_name], True).merged()


def _read(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        return None, None, [f"GDS {path} not found"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, None, [f"cannot read GDS {path}: {error}"]

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            return None, None, [f"cell {cell_name} not found in {path}"]
        return layout, cell, []

    tops = layout.top_cells()
    if not tops:
        return None, None, [f"GDS {path} holds no cell"]
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        return None, None, [f"GDS {path} has several top cells ({names}); name one with --cell"]
    return layout, tops[0], []


def _labels(layout, cell, kit):
    """Texts on the label and pin layers of every metal, in the given cell only."""
    labels = []
    for metal in METALS:
        for suffix in ("_text", "_pin"):
            number, datatype = layer(kit, metal + suffix)
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.append((text.string, metal, db.Point(text.x, text.y)))
    return labels


def _where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def _span(box, dbu):
    return (
        f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
        f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"
    )


def check_shield(gds_path, cell=None, kit_name="ihp-sg13g2"):
    """Returns the LO shield problems of a cell, an empty list when it passes."""
    kit = load_kit(kit_name)
    layout, top, problems = _read(gds_path, cell)
    if problems:
        return problems
    dbu = layout.dbu

    # labels before flattening, so that only the top cell names nets
    labels = _labels(layout, top, kit)
    top.flatten(True)
    nets = _Nets(layout, top, kit)

    names = {}
    lo_nets = {}
    ground = set()
    seen = set()
    for text, metal, point in labels:
        if text in LO_LABELS and metal != "Metal5":
            continue
        if text in LO_LABELS or text == GROUND_LABEL:
            seen.add(text)
        net_id = nets.probe(metal, point)
        if net_id is None:
            if text in seen:
                problems.append(f"label {text} at {_where(point, dbu)} sits on no {metal}")
            continue
        names.setdefault(net_id, set()).add(text)
        if text in LO_LABELS:
            lo_nets.setdefault(text, set()).add(net_id)
        elif text == GROUND_LABEL:
            ground.add(net_id)

    if not seen & set(LO_LABELS):
        problems.append(f"no LO label ({', '.join(LO_LABELS)}) on Metal5 in cell {top.name}")
    else:
        for label in LO_LABELS:
            if label not in seen:
                problems.append(f"LO label {label} missing on Metal5 in cell {top.name}")
    if GROUND_LABEL not in seen:
        problems.append(f"no {GROUND_LABEL} label on a metal in cell {top.name}")
    if problems:
        return problems

    def net_name(net_id):
        return "/".join(sorted(names.get(net_id, ()))) or "an unlabelled net"

    # nets that stand in for a shield must be neither ground nor LO
    for net_id in names:
        carried = names[net_id] & set(LO_LABELS)
        if len(carried) > 1:
            problems.append(f"LO nets {' and '.join(sorted(carried))} are shorted together")
        if carried and net_id in ground:
            problems.append(f"LO net {'/'.join(sorted(carried))} is shorted to {GROUND_LABEL}")
    if problems:
        return problems

    all_lo = set().union(*lo_nets.values())
    ground_metal4 = db.Region()
    for net_id in ground:
        ground_metal4 += nets.shapes(net_id, "Metal4")
    ground_metal4.merge()
    other_metal4 = {
        net_id: nets.shapes(net_id, "Metal4")
        for net_id in nets.nets()
        if net_id not in ground and net_id not in all_lo
    }
    margin = round(DROP_MARGIN_UM / dbu)

    for label in LO_LABELS:
        for net_id in sorted(lo_nets[label]):
            route = nets.shapes(net_id, "Metal5")
            drops = nets.shapes(net_id, "Via4").sized(margin)

            # a shield that is there but reaches no ground
            if (route & ground_metal4).is_empty():
                strays = [
                    (other, region & route)
                    for other, region in other_metal4.items()
                    if not (region & route).is_empty()
                ]
                if strays:
                    for other, under in strays:
                        problems.append(
                            f"LO shield not tied to {GROUND_LABEL}: Metal4 under {label} at "
                            f"{_span(under.bbox(), dbu)} is on {net_name(other)}"
                        )
                    continue

            uncovered = (route - ground_metal4 - drops).merged()
            for polygon in uncovered.each():
                problems.append(
                    f"LO segment without grounded shield: {label} Metal5 at "
                    f"{_span(polygon.bbox(), dbu)} is over no {GROUND_LABEL} Metal4"
                )
    return problems
