"""The mixer_quad cell: eight NMOS switches as four interdigitated pairs under a shielded LO.

The two switches of a pair share their baseband source (BIP, BIN, BQP or BQN), one with
its drain on MP and one on MN, and the pair rows are stacked with their tie rings
merged. The LO phases run up the cell on Metal5 over a Metal4 plate that is tied to VSS
through the rings, and drop through holes in the plate to the gate straps. MP and MN
leave on Metal3 trunks at the sides, the baseband tracks on Metal2 at the right.
"""

import gdstk

from sorge.layout.draw import Canvas, grow
from sorge.layout.mos import MosRow, interdigitated

CELL = "mixer_quad"
LO_NETS = ("LO0", "LO90", "LO180", "LO270")

LO_WIDTH = 0.8
TRUNK_WIDTH = 0.8
TRUNK_GAP = 0.5
PIN_REACH = 1.0


def switch_pairs(topology):
    """Switches grouped by their shared source: (source, first, second, size)."""
    cell = topology["cell"][CELL]
    groups = {}
    for device in cell["devices"]:
        if device["kind"] != "nmos":
            raise ValueError(f"{device['role']} is no nmos switch")
        groups.setdefault(device["nets"][2], []).append(device)
    pairs = []
    for source, devices in groups.items():
        if len(devices) != 2 or devices[0]["size"] != devices[1]["size"]:
            raise ValueError(f"source {source} needs two switches of one size")
        pairs.append((source, devices[0], devices[1], topology["size"][devices[0]["size"]]))
    return pairs


def pair_row(kit, source, first, second, size):
    fingers = size["ng"]
    strips, gates = interdigitated(first["nets"][:2], second["nets"][:2], source, fingers)
    tracks = [first["nets"][0], source, second["nets"][0]]
    return MosRow(kit, "nmos", strips, gates, size["w_um"] / fingers, size["l_um"], tracks)


def draw_mixer(kit, library, topology):
    cell = library.new_cell(CELL)
    canvas = Canvas(kit, cell)
    rules = kit["rules"]
    pairs = switch_pairs(topology)
    rows = [pair_row(kit, *pair) for pair in pairs]
    bodies = {device["nets"][3] for _, first, second, _ in pairs for device in (first, second)}
    if len(bodies) != 1:
        raise ValueError("the mixer switches need one body net")
    body = bodies.pop()
    left_net, right_net = rows[0].tracks[0], rows[0].tracks[2]
    if any(row.tracks[0] != left_net or row.tracks[2] != right_net for row in rows):
        raise ValueError("every pair needs the same two drain nets")

    # pair rows, each ring's top side shared with the next row
    ring = rows[0].ring
    pitch = canvas.snap(ring[3] - ring[1] - rows[0].ring_w)
    placed = [row.draw(canvas, 0.0, index * pitch) for index, row in enumerate(rows)]
    ring_x0, ring_y0 = placed[0].ring[:2]
    ring_x1, ring_y1 = placed[-1].ring[2:]
    top = ring_y1 + PIN_REACH

    # LO columns spread over the span that every gate strap covers
    pad_half = canvas.pad(0.0, 0.0)[2]
    low = max(strap[0] for row in placed for strap in row.gate_strap.values()) + pad_half
    high = min(strap[2] for row in placed for strap in row.gate_strap.values()) - pad_half
    nets = [net for net in LO_NETS if any(net in row.gate_strap for row in placed)]
    step = (high - low) / (len(nets) - 1)
    column = {net: canvas.snap(low + index * step) for index, net in enumerate(nets)}

    # LO drops to the gate straps
    holes = []
    lowest = {}
    for row in placed:
        for net, strap in row.gate_strap.items():
            middle = canvas.snap((strap[1] + strap[3]) / 2)
            pad = canvas.via_stack(column[net], middle, 1, 5)
            holes.append(grow(pad, rules["Mn_b"]))
            lowest[net] = min(lowest.get(net, pad[1]), pad[1])

    # LO routes on Metal5 with pins at the top
    for net in nets:
        x = column[net]
        canvas.box("Metal5", x - LO_WIDTH / 2, lowest[net], x + LO_WIDTH / 2, top)
        canvas.pin("Metal5", net, x - LO_WIDTH / 2, top - LO_WIDTH, x + LO_WIDTH / 2, top)

    # LO shield on Metal4, with a hole around each drop
    # Each hole is its landing pad grown by exactly Mn_b. The shield check excuses no more
    # than the Via4 grown by endcap plus Mn_b, so any wider hole leaves the route unshielded.
    plate = gdstk.rectangle((ring_x0, ring_y0), (ring_x1, top))
    cuts = [gdstk.rectangle(hole[:2], hole[2:]) for hole in holes]
    canvas.polygons("Metal4", gdstk.boolean(plate, cuts, "not"))

    # shield ties down to the rings between the LO columns
    xs = sorted(column.values())
    for index in range(len(rows) + 1):
        y = ring_y0 + index * pitch + rows[0].ring_w / 2
        for left, right in zip(xs, xs[1:]):
            canvas.via_stack(canvas.snap((left + right) / 2), y, 1, 4)
    canvas.pin("Metal1", body, ring_x0, ring_y0, ring_x0 + 1.0, ring_y0 + rows[0].ring_w)

    # drain trunks on Metal3 at both sides
    left_trunk = (ring_x0 - TRUNK_GAP - TRUNK_WIDTH, ring_x0 - TRUNK_GAP)
    right_trunk = (ring_x1 + TRUNK_GAP, ring_x1 + TRUNK_GAP + TRUNK_WIDTH)
    for net, (x0, x1) in ((left_net, left_trunk), (right_net, right_trunk)):
        tracks = [row.track[net] for row in placed]
        canvas.box("Metal3", x0, min(track[1] for track in tracks), x1, top)
        canvas.pin("Metal3", net, x0, top - TRUNK_WIDTH, x1, top)
        for track in tracks:
            canvas.box("Metal2", min(x0, track[0]), track[1], max(x1, track[2]), track[3])
            canvas.via_stack((x0 + x1) / 2, (track[1] + track[3]) / 2, 2, 3)

    # baseband tracks out to the right edge
    edge = right_trunk[1] + PIN_REACH
    for row, (source, *_) in zip(placed, pairs):
        track = row.track[source]
        canvas.box("Metal2", track[0], track[1], edge, track[3])
        height = track[3] - track[1]
        canvas.pin("Metal2", source, edge - height, track[1], edge, track[3])

    # boundary
    (x0, y0), (x1, y1) = cell.bounding_box()
    canvas.box("prBoundary_boundary", x0, y0, x1, y1)
    return cell
