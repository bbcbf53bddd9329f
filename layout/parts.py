# Drawing primitives for the qmod core

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# Minimum widths, used for wires drawn without a width
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2,
         "Metal5": 0.2, "GatPoly": 0.13}


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    """One cell of the core, drawn in um on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose is not None:
            datatype = purpose
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                       snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, name, points, width=None):
        """Manhattan wire through the points, square ends half a width past each end."""
        width = width or WIDTH[name]
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: wire {name} bends off-axis at {x1},{y1}")
            self.box(name, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Via stack centred on x, y from one metal to another, pads big enough for area."""
        first, last = METALS.index(bottom), METALS.index(top)
        pitch = 0.19 + 0.22
        span_x = 0.19 + (columns - 1) * pitch
        span_y = 0.19 + (rows - 1) * pitch
        for level in range(first, last + 1):
            pad_x, pad_y = span_x / 2 + 0.05, span_y / 2 + 0.05
            # keep the pad's area above 0.144 um2
            if (2 * pad_x) * (2 * pad_y) < 0.15:
                if columns > rows:
                    pad_x = max(pad_x, 0.15 / (4 * pad_y))
                else:
                    pad_y = max(pad_y, 0.15 / (4 * pad_x))
            self.box(METALS[level], x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        for level in range(first, last):
            for i in range(columns):
                for j in range(rows):
                    cx = x - span_x / 2 + 0.095 + i * pitch
                    cy = y - span_y / 2 + 0.095 + j * pitch
                    self.box(CUTS[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def pin(self, name, metal, x1, y1, x2, y2):
        """Port label on metal: drawing, pin and text purposes."""
        self.box(metal, x1, y1, x2, y2)
        self.cell.shapes(self.layer(metal, 2)).insert(
            pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        text = pya.DText(name, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        self.cell.shapes(self.layer(metal, 25)).insert(text)

    def place(self, child, x, y, mirror=False, rotate=0):
        trans = pya.DTrans(rotate // 90, mirror, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def pcell(self, kind, params, x, y, mirror=False, rotate=0):
        child = self.layout.create_cell(kind, "SG13_dev", params)
        if child is None:
            raise RuntimeError(f"{self.name}: no PCell {kind}")
        self.place(child, x, y, mirror, rotate)
        return child

    def mos(self, kind, w, l, ng, x, y):
        """One MOS PCell with its lower left diffusion corner at x, y.

        Returns the x centres of the diffusion stripes (left to right, the
        even ones one terminal, the odd ones the other), the x centres of the
        gate fingers and the finger width."""
        self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        pitch = 0.16 + 2 * 0.11 + l
        stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
        gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        return stripes, gates, w / ng

    def gate_bar(self, gates, l, y_active_edge, above=True):
        """Poly bar joining every finger beyond the active edge, with one
        contact a finger, returns the y centre of the Metal1 strap."""
        sign = 1 if above else -1
        near = y_active_edge + sign * 0.07
        far = y_active_edge + sign * 0.55
        left, right = gates[0] - l / 2, gates[-1] + l / 2
        self.box("GatPoly", left, near, right, far)
        mid = y_active_edge + sign * 0.40
        for g in gates:
            self.box("Cont", g - 0.08, mid - 0.08, g + 0.08, mid + 0.08)
        # poly must enclose each contact by 0.07
        self.box("GatPoly", gates[0] - 0.15, mid - 0.15, gates[-1] + 0.15, mid + 0.15)
        self.box("Metal1", gates[0] - 0.13, mid - 0.13, gates[-1] + 0.13, mid + 0.13)
        return mid

    def ptap(self, x, y, w, l):
        self.pcell("ptap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)

    def ntap(self, x, y, w, l):
        self.pcell("ntap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)
