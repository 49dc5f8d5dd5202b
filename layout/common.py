"""Drawing helpers shared by the block scripts: the kit's PCells, wires, vias, ties and labels."""
import os
import re
import sys

PCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PCELLS, os.path.join(PCELLS, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}

# DEVICE RULES (um)
POLY_CONT = 0.30        # poly pad around one 0.16 contact, 0.07 each side
GATE_GAP = 0.07         # poly to active
GATE_CONT = 0.18        # gate contact row from the active edge: 0.14 to active, and its Metal1 0.18 from the strips
TIE_WIDTH = 0.36        # tie active holding one contact row
CONT = 0.16
CONT_PITCH = 0.36


SIZING = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "lapwing_sizing.inc")


def sizing(name, path=SIZING):
    """A width or length in um from the parameters that make sizing writes."""
    with open(path) as handle:
        for line in handle:
            if not line.startswith(".param"):
                continue
            for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)u\b", line):
                if key == name:
                    return float(value)
    raise KeyError(f"{path}: no parameter {name} in um")


def centre(box):
    """Middle of a box in x."""
    return (box[0] + box[2]) / 2


class Block:
    """One cell drawn into its own layout."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.library = pya.Library.library_by_name("SG13_dev")
        self.variants = {}

    def layer(self, name):
        spec = LAYER.get(name) or name
        return self.layout.layer(*spec)

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.layer(layer)).insert(pya.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def wire(self, layer, points, width=None):
        """A Manhattan path through the points, square ends half a width past them."""
        width = width or WIDTH[layer]
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: wire segment {xa},{ya} to {xb},{yb} is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, net, layer, x, y, pin_size=0.16):
        """Port text with a pin shape on the metal beneath it."""
        half = pin_size / 2
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(pya.DBox(x - half, y - half, x + half, y + half))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

    # PCELLS
    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        variant = self.variants[key]
        trans = pya.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(variant, trans))
        return self.layout.cell(variant), trans

    def shapes_of(self, cell, layer, trans):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer(layer))
        while not iterator.at_end():
            box = iterator.shape().dbbox().transformed(iterator.dtrans())
            box = box.transformed(trans)
            boxes.append((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(set(boxes))

    def via(self, x, y, bottom, top, columns=1, rows=1, rotation=0):
        """A stack of vias from one metal to another, centred at x, y.

        A rotation of 90 turns the pads' long side along a vertical strip.
        """
        self.pcell("via_stack", x, y, rotation=rotation, b_layer=bottom, t_layer=top, vn_columns=columns,
                   vn_rows=rows, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)

    # TRANSISTORS
    def mos(self, kind, x, y, w, l, ng=1, gate="top"):
        """A transistor of the kit's PCell with its lower-left active corner at x, y.

        The gate fingers are joined by a poly bar above (gate="top") or below the active, with
        contacts and Metal1 along it. Returns the terminals: source and drain Metal1 strips
        (sources are the even strips), the gate's Metal1 bar and the active box.
        """
        finger = w / ng
        cell, trans = self.pcell(kind, x, y, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng))
        strips = [s for s in self.shapes_of(cell, "Metal1", trans) if s[3] - s[1] > 0.1]
        strips = sorted({(s[0], s[2]) for s in strips})
        bottom, top = y, y + finger
        strips = [(left, bottom, right, top) for left, right in strips]
        polys = sorted({(p[0], p[2]) for p in self.shapes_of(cell, "GatPoly", trans)})
        active = (x, y, strips[-1][2] + 0.07, top)
        bar = self._gate_bar(polys, top if gate == "top" else bottom, 1 if gate == "top" else -1)
        return {"source": strips[0::2], "drain": strips[1::2], "gate": bar, "active": active,
                "poly": polys, "finger": finger}

    def _gate_bar(self, polys, edge, direction):
        """Poly bar and contacts joining the gate fingers beyond the active edge."""
        near = edge + direction * GATE_GAP
        far = edge + direction * (GATE_CONT + CONT + 0.07)
        left = polys[0][0]
        right = polys[-1][1]
        self.box("GatPoly", left, near, right, far)
        cy = edge + direction * (GATE_CONT + CONT / 2)
        middles = [(a + b) / 2 for a, b in polys]
        span = right - left
        if span < POLY_CONT:
            # a single narrow finger: widen the poly under the contact
            mid = middles[0]
            self.box("GatPoly", mid - POLY_CONT / 2, near, mid + POLY_CONT / 2, far)
            left, right = mid - POLY_CONT / 2, mid + POLY_CONT / 2
        count = max(1, int((right - left - 0.14 - CONT) / CONT_PITCH) + 1)
        first = (left + right) / 2 - (count - 1) * CONT_PITCH / 2
        xs = [first + i * CONT_PITCH for i in range(count)]
        for cx in xs:
            self.box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        return self.box("Metal1", xs[0] - CONT / 2 - 0.05, cy - CONT / 2, xs[-1] + CONT / 2 + 0.05, cy + CONT / 2)

    # TIES
    def tie_ring(self, kind, x1, y1, x2, y2, width=TIE_WIDTH):
        """A closed ring of substrate ("ptap") or well ("ntap") ties with Metal1 over it.

        The box given is the ring's outer edge. An ntap ring needs its own NWell drawn by the caller.
        """
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
        for side in sides:
            self.tie(kind, *side, metal=False)
        inset = 0.02
        for left, bottom, right, top in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                                         (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
            self.box("Metal1", left + inset, bottom + inset, right - inset, top - inset)

    def tie(self, kind, x1, y1, x2, y2, metal=True):
        """A straight tie: active, implant, a row of contacts and Metal1."""
        self.box("Activ", x1, y1, x2, y2)
        if kind == "ptap":
            self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.14 - CONT) / CONT_PITCH) + 1)
        start = ((x1 + x2) if horizontal else (y1 + y2)) / 2 - (count - 1) * CONT_PITCH / 2
        for i in range(count):
            c = start + i * CONT_PITCH
            if horizontal:
                cy = (y1 + y2) / 2
                self.box("Cont", c - CONT / 2, cy - CONT / 2, c + CONT / 2, cy + CONT / 2)
            else:
                cx = (x1 + x2) / 2
                self.box("Cont", cx - CONT / 2, c - CONT / 2, cx + CONT / 2, c + CONT / 2)
        if metal:
            self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    # OUTPUT
    def write(self, folder="build/layout"):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        return path
