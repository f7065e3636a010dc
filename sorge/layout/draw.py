"""Rectangles, pins and via stacks on a gdstk cell, in um on the kit's grid."""

import math

import gdstk

from sorge.kits import layer, rule


def shift(box, dx, dy):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


class Canvas:
    """One cell, drawn on the layers that the kit's rule deck names."""

    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell
        self.grid = rule(kit, "grid")

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def rule(self, name):
        return rule(self.kit, name)

    def box(self, name, x0, y0, x1, y1):
        number, datatype = layer(self.kit, name)
        corner0 = (self.snap(min(x0, x1)), self.snap(min(y0, y1)))
        corner1 = (self.snap(max(x0, x1)), self.snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=datatype))

    def polygons(self, name, polygons):
        number, datatype = layer(self.kit, name)
        for polygon in polygons:
            polygon.layer = number
            polygon.datatype = datatype
            self.cell.add(polygon)

    def pin(self, metal, text, x0, y0, x1, y1):
        """Pin shape on the metal's pin layer and the net name on its text layer."""
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        number, datatype = layer(self.kit, f"{metal}_text")
        centre = (self.snap((x0 + x1) / 2), self.snap((y0 + y1) / 2))
        self.cell.add(gdstk.Label(text, centre, layer=number, texttype=datatype))

    def cut_line(self, name, size, space, low, high, fixed, vertical=False):
        """As many square cuts as fit between low and high, centred, one line at fixed."""
        count = math.floor((high - low + space) / (size + space) + 1e-9)
        if count < 1:
            raise ValueError(f"no room for {name} between {low} and {high} um")
        span = count * size + (count - 1) * space
        start = low + math.floor((high - low - span) / 2 / self.grid + 1e-9) * self.grid
        centres = [start + size / 2 + index * (size + space) for index in range(count)]
        for centre in centres:
            if vertical:
                self.box(name, fixed - size / 2, centre - size / 2, fixed + size / 2, centre + size / 2)
            else:
                self.box(name, centre - size / 2, fixed - size / 2, centre + size / 2, fixed + size / 2)
        return centres[0] - size / 2, centres[-1] + size / 2

    def via_rules(self, level):
        prefix = "V1" if level == 1 else "Vn"
        return self.rule(f"{prefix}_a"), self.rule(f"{prefix}_b"), self.rule(f"{prefix}_c1")

    def pad(self, x, y):
        """The pad of a via pair, which every metal of a stack gets."""
        size, space, endcap = self.via_rules(2)
        half_w = size + space / 2 + endcap
        half_h = size / 2 + endcap
        return (x - half_w, y - half_h, x + half_w, y + half_h)

    def via_stack(self, x, y, low, high):
        """Two vias side by side in x on every level from Metal`low` up to Metal`high`.

        A pair rather than one via gives each pad the minimum metal area (Mn_d) while
        keeping the endcap on every side.
        """
        for level in range(low, high):
            size, space, _ = self.via_rules(level)
            for side in (-1, 1):
                centre = x + side * (size + space) / 2
                self.box(f"Via{level}", centre - size / 2, y - size / 2, centre + size / 2, y + size / 2)
        pad = self.pad(x, y)
        for level in range(low, high + 1):
            self.box(f"Metal{level}", *pad)
        return pad
