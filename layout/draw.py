"""Drawing primitives shared by the block scripts: the kit's layers, a block's netlist, and devices from IHP's PCells

Run inside `klayout -zz -r SCRIPT` with KLAYOUT_PATH set to the kit's klayout folder, where the PCell library
SG13_dev is seen.
"""

import klayout.db as db

from wiring import subckt, value as number

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
          "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
KINDS = {"sg13_lv_nmos": ("nmos", "dgsb"), "sg13_lv_pmos": ("pmos", "dgsb"), "rhigh": ("rhigh", "abs"),
         "rppd": ("rppd", "abs"), "cap_cmim": ("cmim", "tb")}
MIRROR = db.DTrans(db.DTrans.M90)


# The circuit ----------------------------------------------------------------------------------------------------

def read_subckt(path, name):
    """Ports and instances (name, nodes, model, parameters) of one .subckt."""
    ports, body = subckt(path, name)
    instances = []
    for words in body:
        if words[0][0] in "xX":
            plain = [word for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            instances.append((plain[0], plain[1:-1], plain[-1], parameters))
    return ports, instances


class Level:
    """A level of the circuit that only joins cells: its ports, and each instance's cell with the level's net on
    each of the cell's ports."""

    def __init__(self, name):
        self.name = name
        self.ports, top = read_subckt(f"spice/{name}.spice", name)
        self.instances = {}
        for instance, nodes, model, _ in top:
            inner, _ = read_subckt(f"spice/{model}.spice", model)
            assert len(inner) == len(nodes), f"{instance} has {len(nodes)} nodes for {len(inner)} ports"
            self.instances[instance] = (model, dict(zip(inner, nodes)))

    def outer(self, instance, net):
        """The level's net that a net of one of its instances is."""
        return self.instances[instance][1].get(net, f"{instance}.{net}")

    def instance_of(self, model, half):
        """The one instance of a cell in a half, named with the half's letter last."""
        (name,) = [name for name, (kind, _) in self.instances.items() if kind == model and name[-1] == half]
        return name


def size_um(parameters, key, default=None):
    """A device size from its SPICE parameters, in um."""
    return number(parameters.get(key, default)) * 1e6


# Shapes ---------------------------------------------------------------------------------------------------------

class Sheet:
    """One cell of a layout that shapes and PCells go into."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, layer, x1, y1, x2, y2, trans=db.DTrans()):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2).transformed(trans))

    def place(self, name, trans, **params):
        """One PCell of SG13_dev."""
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def via(self, bottom, top_layer, x, y, rows=1):
        """A via_stack; a single one gets pads that give its inner metals their least area."""
        if bottom == top_layer:
            return
        bottom, top_layer = sorted((bottom, top_layer), key=METALS.index)
        self.place("via_stack", db.DTrans(x, y), b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=rows)
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)] if rows == 1 else []:
            if metal in ("Metal2", "Metal3", "Metal4"):
                self.rect(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def label(self, name, layer, x, y):
        """A port's label on a metal's text layer."""
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(name, db.DTrans(x, y)))


class Pen:
    """Draws into a sheet in a half's frame: the left one is the mirror image of the right one about the vertical
    axis."""

    def __init__(self, sheet, left):
        self.sheet = sheet
        self.trans = MIRROR if left else db.DTrans()

    def rect(self, layer, x1, y1, x2, y2):
        self.sheet.rect(layer, x1, y1, x2, y2, self.trans)

    def place(self, name, trans, **params):
        self.sheet.place(name, self.trans * trans, **params)

    def point(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y


# Devices --------------------------------------------------------------------------------------------------------

def mos(pen, kind, w, l, ng, x, top_y, nets):
    """A MOS hanging from top_y, its gate bar facing down, source bar up and drain bar out to the outer side, and a
    body tap on its inner side. Returns its pins (net, x, y, metal) and its bottom."""
    finger, pitch = w / ng, l + 0.38
    width = ng * pitch + 0.3
    y = top_y - 0.5
    local = lambda metal, x1, y1, x2, y2: pen.rect(metal, x + x1, y - y1, x + x2, y - y2)
    pen.place(kind, db.DTrans(0, True, x, y), w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    strip = lambda k: 0.15 + k * pitch
    gates = [0.34 + k * pitch + l / 2 for k in range(ng)]
    # Draw the gate bar
    local("GatPoly", gates[0] - 0.15, finger + 0.12, gates[-1] + 0.15, finger + 0.52)
    for gate in gates:
        local("Cont", gate - 0.08, finger + 0.29, gate + 0.08, finger + 0.45)
    local("Metal1", gates[0] - 0.2, finger + 0.24, gates[-1] + 0.2, finger + 0.5)
    # Join the sources inwards
    for k in range(0, ng + 1, 2):
        local("Metal1", strip(k) - 0.08, -0.3, strip(k) + 0.08, 0.1)
    local("Metal1", -1.0, -0.5, strip(ng - ng % 2) + 0.08, -0.24)
    # Join the drains outwards
    rows = max(1, int((finger + 0.12) / 0.41))
    for k in range(1, ng + 1, 2):
        pen.place("via_stack", db.DTrans(x + strip(k), y - finger / 2), b_layer="Metal1", t_layer="Metal2",
                  vn_columns=1, vn_rows=rows)
    local("Metal2", strip(1) - 0.1, finger / 2 - 0.2, width + 0.9, finger / 2 + 0.2)
    # Add the body tap
    tap = max(1.0, finger)
    pen.place("ptap1" if kind == "nmos" else "ntap1", db.DTrans(0, True, x - 2.6, y), w="1u", l=f"{tap:g}u")
    pins = [(nets["d"], width + 0.75, finger / 2, "Metal2"), (nets["g"], gates[(ng - 1) // 2], finger + 0.37, "Metal1"),
            (nets["s"], -0.75, -0.37, "Metal1"), (nets["b"], -2.1, tap / 2, "Metal1")]
    return [(net, *pen.point(x + dx, y - dy), metal) for net, dx, dy, metal in pins], y - max(finger + 0.52, tap)


def mos_pins(kind, w, l, ng):
    """Where mos() puts the pins of a device along the row, from its origin; the gate's is on a finger, clear of
    the drain's vias."""
    pitch = l + 0.38
    return {"b": -2.1, "s": -0.75, "g": 0.34 + (ng - 1) // 2 * pitch + l / 2, "d": ng * pitch + 1.05}


def mos_width(w, l, ng):
    return ng * (l + 0.38) + 0.3


def standing(pen, kind, w, l, x, top_y, nets, upper):
    """A resistor standing in a device row, the terminal upper at its top. Returns its pins and its bottom."""
    flip = upper == "a"   # the PCell's first terminal is its lower contact
    if flip:
        pen.place(kind, db.DTrans(0, True, x, top_y - 0.61), w=f"{w:g}u", l=f"{l:g}u")
    else:
        pen.place(kind, db.DTrans(x, top_y - 0.61 - l), w=f"{w:g}u", l=f"{l:g}u")
    lower = "b" if upper == "a" else "a"
    pins = [(nets[upper], *pen.point(x + w / 2, top_y - 0.33), "Metal1"),
            (nets[lower], *pen.point(x + w / 2, top_y - 0.89 - l), "Metal1")]
    return pins, top_y - 1.22 - l


def lying(pen, kind, w, l, x, top_y, nets):
    """A resistor lying in a row, both ends tapped up. Returns its pins and its bottom."""
    y = top_y - 0.2 - w
    pen.place(kind, db.DTrans(1, False, x + 0.61 + l, y), w=f"{w:g}u", l=f"{l:g}u")
    pins = [(nets["a"], *pen.point(x + 0.61 + l + 0.28, y + w / 2), "Metal1"),
            (nets["b"], *pen.point(x + 0.33, y + w / 2), "Metal1")]
    return pins, y - 0.2


def capacitor(pen, w, l, x, top_y, nets):
    """A cap_cmim in a row: its top plate up to a Metal5 landing above it, its bottom plate tapped on the plate.
    Returns its pins and its bottom."""
    y = top_y - 3.4 - l
    pen.place("cmim", db.DTrans(x + 0.6, y), w=f"{w:g}u", l=f"{l:g}u")
    centre = x + 0.6 + w / 2
    pen.rect("TopMetal1", centre - 1.0, y + l - 1.0, centre + 1.0, top_y - 0.2)
    pen.rect("Metal5", centre - 1.8, top_y - 1.8, centre + 0.6, top_y - 0.6)
    pen.place("via_stack", db.DTrans(centre, top_y - 1.2), b_layer="Metal5", t_layer="TopMetal1", vn_columns=1,
              vn_rows=1)
    pins = [(nets["t"], *pen.point(centre - 1.3, top_y - 1.2), "Metal5"),
            (nets["b"], *pen.point(centre + 1.6, y + l / 2), "Metal5")]
    return pins, y - 0.8
