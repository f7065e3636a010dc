"""Multi-finger MOS rows drawn from the kit's design rules.

A row is a line of diffusion strips under a comb of gate fingers, and each strip and
each gate names its net, so one row holds a single device or several interdigitated
devices that share strips. Gates of the first gate net are strapped above the row and
those of a second net below it. Every strip has a Metal1 strap that drops a Via1 onto
the Metal2 track of its net over the row, and a tie ring of the body net surrounds it.
"""

import math

from sorge.layout.draw import grow, shift


def single(drain, gate, source, fingers):
    """Strips and gates of one device, sources at both ends."""
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return strips, [gate] * fingers


def interdigitated(first, second, source, fingers):
    """Strips and gates of two devices that share their source strips.

    first and second are (drain, gate) pairs. Drains alternate between the devices
    along the row (first, source, second, source, first ...), so each device gets
    exactly `fingers` gates for any finger count.
    """
    strips = []
    for index in range(2 * fingers + 1):
        if index % 2:
            strips.append(source)
        else:
            strips.append(first[0] if index % 4 == 0 else second[0])
    gates = []
    for index in range(2 * fingers):
        drain_strip = index if index % 2 == 0 else index + 1
        gates.append(first[1] if drain_strip % 4 == 0 else second[1])
    return strips, gates


def stretch(canvas, box, area, vertical):
    """Lengthens a box about its middle, on the grid, until it has at least the given area."""
    x0, y0, x1, y1 = box
    if (x1 - x0) * (y1 - y0) >= area:
        return box
    if vertical:
        extra = area / (x1 - x0) - (y1 - y0)
    else:
        extra = area / (y1 - y0) - (x1 - x0)
    extra = math.ceil(extra / 2 / canvas.grid - 1e-9) * canvas.grid
    if vertical:
        return (x0, y0 - extra, x1, y1 + extra)
    return (x0 - extra, y0, x1 + extra, y1)


class MosRow:
    """Geometry of one row, relative to the lower left corner of its Activ."""

    def __init__(self, kit, kind, strips, gates, finger_w, length, tracks):
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"unknown MOS kind {kind}")
        if len(gates) != len(strips) - 1:
            raise ValueError("a row needs one gate between every two strips")
        self.kind = kind
        self.strips = list(strips)
        self.gates = list(gates)
        self.finger_w = finger_w
        self.length = length
        self.tracks = list(tracks)
        if set(self.tracks) != set(self.strips):
            raise ValueError("every strip net needs exactly one track")
        self.gate_nets = list(dict.fromkeys(self.gates))
        if len(self.gate_nets) > 2:
            raise ValueError("a row straps at most two gate nets")

        rules = kit["rules"]
        self.rules = rules
        contact = rules["Cnt_a"]
        self.pitch = length + 2 * rules["Cnt_f"] + contact
        reach = contact / 2 + rules["Cnt_c"]
        self.strip_x = [index * self.pitch for index in range(len(self.strips))]
        self.active = (-reach, 0.0, self.strip_x[-1] + reach, finger_w)

        # gate straps above and below the row
        strap_h = contact + 2 * rules["Cnt_d"]
        clear = rules["Gat_c"] + rules["Gat_b"]
        levels = {
            "top": (finger_w + clear, finger_w + clear + strap_h),
            "bottom": (-clear - strap_h, -clear),
        }
        self.side = dict(zip(self.gate_nets, ("top", "bottom")))
        self.poly_strap = {}
        for net in self.gate_nets:
            centres = [self.gate_x(index) for index, gate in enumerate(self.gates) if gate == net]
            x0 = min(centres) - length / 2
            x1 = max(centres) + length / 2
            if x1 - x0 < strap_h:
                middle = (x0 + x1) / 2
                x0, x1 = middle - strap_h / 2, middle + strap_h / 2
            self.poly_strap[net] = (x0, levels[self.side[net]][0], x1, levels[self.side[net]][1])

        # core and tie ring
        # The gap is taken from the pSD rules for both kinds. It keeps an nmos ring's pSD
        # off the N+ diffusion and a pmos row's pSD off its N+ well tie.
        x0, _, x1, _ = self.active
        y0 = levels["bottom"][0] if len(self.gate_nets) > 1 else -rules["Gat_c"]
        y1 = levels["top"][1]
        self.core = (x0, y0, x1, y1)
        self.ring_w = contact + 2 * rules["Cnt_c"]
        self.ring_gap = rules["pSD_c"] + rules["pSD_d"]
        self.ring = grow(self.core, self.ring_gap + self.ring_w)

    def gate_x(self, index):
        return (index + 0.5) * self.pitch

    def draw(self, canvas, x, y):
        """Draws the row with its Activ corner at (x, y); returns the placed geometry."""
        rules = self.rules
        contact = rules["Cnt_a"]
        space = rules["Cnt_b"]
        placed = Placed()
        placed.active = shift(self.active, x, y)
        placed.ring = shift(self.ring, x, y)

        # diffusion and implants
        canvas.box("Activ", *placed.active)
        if self.kind == "pmos":
            canvas.box("pSD", *grow(placed.active, max(rules["pSD_c"], rules["pSD_i"])))

        # gate fingers, each running to its net's strap
        for index, net in enumerate(self.gates):
            centre = x + self.gate_x(index)
            strap = shift(self.poly_strap[net], x, y)
            if self.side[net] == "top":
                low, high = y - rules["Gat_c"], strap[1]
            else:
                low, high = strap[3], y + self.finger_w + rules["Gat_c"]
            canvas.box("GatPoly", centre - self.length / 2, low, centre + self.length / 2, high)

        # gate straps with their contacts and Metal1
        placed.gate_strap = {}
        for net, strap in self.poly_strap.items():
            strap = shift(strap, x, y)
            canvas.box("GatPoly", *strap)
            middle = (strap[1] + strap[3]) / 2
            first, last = canvas.cut_line(
                "Cont", contact, space, strap[0] + rules["Cnt_d"], strap[2] - rules["Cnt_d"], middle
            )
            half = rules["V1_a"] / 2 + rules["V1_c1"]
            metal = (first - rules["M1_c1"], middle - half, last + rules["M1_c1"], middle + half)
            metal = stretch(canvas, metal, rules["M1_d"], vertical=False)
            canvas.box("Metal1", *metal)
            placed.gate_strap[net] = metal

        # strip contacts and straps
        strap_w = rules["V1_a"] + 2 * rules["V1_c"]
        bottom = top = None
        for centre in self.strip_x:
            bottom, top = canvas.cut_line(
                "Cont", contact, space, y + rules["Cnt_c"], y + self.finger_w - rules["Cnt_c"],
                x + centre, vertical=True,
            )
            metal = (x + centre - strap_w / 2, bottom - rules["M1_c1"],
                     x + centre + strap_w / 2, top + rules["M1_c1"])
            canvas.box("Metal1", *stretch(canvas, metal, rules["M1_d"], vertical=True))

        # Metal2 tracks over the row, one per strip net
        low, high = bottom - rules["M1_c1"], top + rules["M1_c1"]
        count = len(self.tracks)
        track_space = rules["Mn_e"]
        width = ((high - low) - (count - 1) * track_space) / count
        width = math.floor(width / canvas.grid + 1e-9) * canvas.grid
        if width < rules["V1_a"] + 2 * rules["V1_c1"]:
            raise ValueError(f"{self.finger_w} um fingers leave no room for {count} Metal2 tracks")
        placed.track = {}
        for index, net in enumerate(self.tracks):
            track_y0 = low + index * (width + track_space)
            track = (placed.active[0], track_y0, placed.active[2], track_y0 + width)
            canvas.box("Metal2", *track)
            placed.track[net] = track
        via = rules["V1_a"]
        for centre, net in zip(self.strip_x, self.strips):
            track = placed.track[net]
            middle = (track[1] + track[3]) / 2
            canvas.box("Via1", x + centre - via / 2, middle - via / 2, x + centre + via / 2, middle + via / 2)

        self._draw_ring(canvas, placed.ring)
        return placed

    def _draw_ring(self, canvas, ring):
        """Substrate tie (nmos) or well tie (pmos) ring with contacts and Metal1 all round."""
        rules = self.rules
        x0, y0, x1, y1 = ring
        width = self.ring_w
        sides = [
            (x0, y0, x1, y0 + width),
            (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width),
            (x1 - width, y0 + width, x1, y1 - width),
        ]
        for side in sides:
            canvas.box("Activ", *side)
            canvas.box("Metal1", *side)
            if self.kind == "nmos":
                canvas.box("pSD", *grow(side, rules["pSD_c"]))

        contact = rules["Cnt_a"]
        space = rules["Cnt_b"]
        enclosure = rules["Cnt_c"]
        for middle in (y0 + width / 2, y1 - width / 2):
            canvas.cut_line("Cont", contact, space, x0 + enclosure, x1 - enclosure, middle)
        # side contacts keep the contact space to the corner ones
        low = y0 + width - enclosure + space
        high = y1 - width + enclosure - space
        for middle in (x0 + width / 2, x1 - width / 2):
            canvas.cut_line("Cont", contact, space, low, high, middle, vertical=True)

        if self.kind == "pmos":
            canvas.box("NWell", *grow(ring, rules["NW_c"]))


class Placed:
    """Absolute boxes of a drawn row: active, ring, track[net], gate_strap[net]."""
