"""biquad_p layout"""

import itertools
import sys
from pathlib import Path

import klayout.db as db

# Read the bank table and the netlist reader
sys.path.insert(0, "spice")
sys.path.insert(0, "layout")
from make_banks import BANKS as BANK_TABLE, SWITCH_LENGTH  # noqa: E402
from draw import KINDS, Level, Pen, Sheet, lying, mos, mos_pins, mos_width, read_subckt, size_um  # noqa: E402

GAP_X, GAP_Y = 4.0, 2.0      # between MIM units
TRACK_PITCH = 1.0            # bottom-plate tracks under a column
WIRE, WIRE_GAP = 0.3, 0.9    # channel tracks
MARGIN = 1.6                 # from a channel's edge to its first track
CLEAR = 0.9                  # between a Metal4 run and another net's Metal4
WELL_GAP = 2.5               # from an n-well to the next device of another kind
ACTIVE = 17.0                # longest active area of one part, so that its tap is within reach (LU.a, LU.b)
STUB, WIDE_STUB, STUB_GAP = 0.5, 2.0, 1.5
COLLECTOR = 2.0


# Read the circuit ---------------------------------------------------------------------------------------------

LEVEL = Level("biquad_p")
PORTS, INSTANCES, outer, instance_of = LEVEL.ports, LEVEL.instances, LEVEL.outer, LEVEL.instance_of


HALVES = "pn"   # p on the left, n on the right as its mirror image
SIDE_OF = {"p": "n", "n": "p"}
SSF = {half: instance_of("ssf_p", half) for half in HALVES}
VSS, VDD = outer(SSF["p"], "vss"), outer(SSF["p"], "vdd")
X = {half: outer(SSF[half], "xd") for half in HALVES}
OUT = {half: outer(SSF[half], "out") for half in HALVES}

# Tell the banks apart by where their fixed part's bottom plates go
BANK_MODELS = sorted({model for model, _ in INSTANCES.values() if model in BANK_TABLE})
BANK = {(model, half): instance_of(model, half) for model in BANK_MODELS for half in HALVES}
(C1,) = [model for model in BANK_MODELS if outer(BANK[model, "p"], "bot") == VSS]
(C2,) = [model for model in BANK_MODELS if outer(BANK[model, "p"], "bot") == X["p"]]
for model in BANK_MODELS:
    assert not BANK_TABLE[model]["feed"], f"{model} has gate feeds, which this script does not draw"
    for half in HALVES:
        assert outer(BANK[model, half], "top") == OUT[half], f"{model} of half {half} is not on the output"

# Find each device of the half by its connections
_, SSF_DEVICES = read_subckt("spice/ssf_p.spice", "ssf_p")
ROLES = {"follower": ("pmos", "g", "in"), "feedback": ("nmos", "d", "out"), "sink": ("nmos", "d", "xd"),
         "source": ("pmos", "d", "out"), "degeneration": ("rppd", "a", "source")}
PARTS = {}
for name, nodes, model, parameters in SSF_DEVICES:
    assert model in KINDS, f"ssf_p's {name} is a {model}, which this script cannot draw"
    kind, terminals = KINDS[model]
    assert len(nodes) == len(terminals), f"ssf_p's {name} has {len(nodes)} nodes"
    nets = dict(zip(terminals, nodes))
    (role,) = [role for role, (k, terminal, net) in ROLES.items() if k == kind and nets[terminal] == net]
    assert role not in PARTS, f"ssf_p has two devices in the role {role}"
    PARTS[role] = dict(name=name, kind=kind, nets=nets, w=size_um(parameters, "w"), l=size_um(parameters, "l"),
                       ng=int(float(parameters.get("ng", "1"))))
assert set(PARTS) == set(ROLES), f"ssf_p lacks {set(ROLES) - set(PARTS)}"
assert PARTS["follower"]["nets"]["b"] == PARTS["follower"]["nets"]["s"], "the follower's body is not on its source"
assert PARTS["degeneration"]["nets"]["b"] == "out"


def half_nets(role, half):
    return {terminal: outer(SSF[half], net) for terminal, net in PARTS[role]["nets"].items()}


def switch(model, half, bit):
    """The switch of one bit of a bank: its nets and size."""
    table, bank = BANK_TABLE[model], BANK[model, half]
    nets = {"d": outer(bank, f"s{bit}"), "g": outer(bank, f"d{bit}"), "s": outer(bank, "bot"), "b": outer(bank, "vss")}
    return dict(kind="nmos", nets=nets, w=table["switch_um"] * (table["lsb"] << bit), l=SWITCH_LENGTH, ng=1 << bit)


def groups(model):
    """Units of each group of a bank, the fixed part first and then the bits from the most significant."""
    table = BANK_TABLE[model]
    return {"f": table["fixed"], **{bit: table["lsb"] << bit for bit in (3, 2, 1, 0)}}


def bottom_net(model, half, group):
    return outer(BANK[model, half], "bot" if group == "f" else f"s{group}")


# Tell each half's own nets from the shared ones
HALF_OF = {}
for half in HALVES:
    nets = {outer(SSF[half], net) for _, nodes, _, _ in SSF_DEVICES for net in nodes}
    nets |= {outer(BANK[model, half], f"s{bit}") for model in BANK_MODELS for bit in range(4)}
    for net in nets:
        HALF_OF.setdefault(net, set()).add(half)
HALF_OF = {net: halves.pop() for net, halves in HALF_OF.items() if len(halves) == 1}
print(f"biquad_p: {len(SSF_DEVICES)} devices per half from spice/ssf_p.spice, banks {C1} and {C2} from the table")


# Capacitor arrays -----------------------------------------------------------------------------------------------

def split(total):
    """Left columns of half p, by distance from the centre, whose distances add up to those of half n's, so that
    each half's columns centre on the axis when the right side mirrors the left with the halves swapped."""
    for size in range(total // 2, total + 1):
        for chosen in itertools.combinations(range(total), size):
            if 2 * sum(chosen) == total * (total - 1) // 2:
                return set(chosen)
    return None


class Array:
    """One common-centroid array of equal MIM units holding a bank of both halves, with dummies around three sides;
    drawn with its open side at y = 0 and its rows going up."""

    def __init__(self, model):
        self.model, self.unit = model, BANK_TABLE[model]["unit"]
        self.pitch_x, self.pitch_y = self.unit + GAP_X, self.unit + GAP_Y
        units = sum(groups(model).values())
        # Choose the squarest shape, a spare unit counting as 8 um off square
        shapes = [(abs((2 * side + 2) * self.pitch_x - (-(-units // side) + 1) * self.pitch_y)
                   + 8.0 * (side * -(-units // side) - units), side) for side in range(2, 17)
                  if split(side) is not None and 3 <= -(-units // side) <= 16]
        assert shapes, f"no array shape holds {units} units of {model}"
        _, self.side = min(shapes)
        spares = self.side * -(-units // self.side) - units
        self.rows = -(-units // self.side)
        self.columns = 2 * self.side
        left_p = split(self.side)
        # Column k counts from the left; half p holds left columns at its chosen distances and the mirrors of
        # the others on the right
        self.half_of = {}
        for distance in range(self.side):
            left, right = self.side - 1 - distance, self.side + distance
            self.half_of[left] = "p" if distance in left_p else "n"
            self.half_of[right] = "n" if distance in left_p else "p"
        self.cells = self.arrange(spares)

    def x(self, column):
        return (column - self.side) * self.pitch_x + GAP_X / 2

    def y(self, row):
        return row * self.pitch_y + GAP_Y / 2

    def arrange(self, spares):
        """Place half p's groups to bring each group's centroid onto the array's centre and keep few bottom nets
        in a column, then mirror them for half n."""
        slots = [(column, row) for column in range(self.columns) if self.half_of[column] == "p"
                 for row in range(self.rows)]
        far = sorted((slot for slot in slots if slot[1] == self.rows - 1), key=lambda slot: -abs(self.x(slot[0])))
        labels = [None] * spares + [group for group, n in groups(self.model).items() for _ in range(n)]
        order = far[:spares] + [slot for slot in slots if slot not in far[:spares]]
        assignment = dict(zip(order, labels))
        centre = ((self.x(0) + self.x(self.columns - 1) + self.unit) / 2, (self.y(0) + self.y(self.rows - 1)) / 2)

        def cost(assignment):
            sums, nets = {}, {}
            for (column, row), group in assignment.items():
                if group is None:
                    continue
                x, y = self.x(column), self.y(row)
                total = sums.setdefault(group, [0.0, 0.0, 0])
                total[0] += x
                total[1] += y
                total[2] += 1
                nets.setdefault(column, set()).add(group)
            error = sum(n * ((sx / n - centre[0] + self.unit / 2) ** 2 + (sy / n - centre[1]) ** 2)
                        for sx, sy, n in sums.values())
            return error + 4.0 * sum(len(present) for present in nets.values())

        # Improve by swaps, the spares staying in the far row
        best, movable = cost(assignment), [slot for slot in order if assignment[slot] is not None]
        for _ in range(40):
            better = False
            for a, b in itertools.combinations(movable, 2):
                if assignment[a] == assignment[b]:
                    continue
                assignment[a], assignment[b] = assignment[b], assignment[a]
                trial = cost(assignment)
                if trial < best - 1e-9:
                    best, better = trial, True
                else:
                    assignment[a], assignment[b] = assignment[b], assignment[a]
            if not better:
                break
        cells = {}
        for (column, row), group in assignment.items():
            cells[column, row] = None if group is None else ("p", group)
            cells[self.columns - 1 - column, row] = None if group is None else ("n", group)
        return cells

    def ring(self):
        return [(column, row) for column in (-1, self.columns) for row in range(self.rows + 1)] + \
               [(column, self.rows) for column in range(self.columns)]

    def dummy(self, place):
        return place not in self.cells or self.cells[place] is None

    def draw(self, layout):
        """Draws the array into its own cell; returns the cell and its exits (net, x, metal) at y = 0."""
        cell = layout.create_cell(f"array_{self.model}")
        sheet = Sheet(layout, cell)
        unit, size = self.unit, f"{self.unit:g}u"
        probe = layout.create_cell("cmim", "SG13_dev", {"w": size, "l": size})
        inset = probe.dbbox_per_layer(layout.layer(126, 0)).left
        places = list(self.cells) + self.ring()
        for column, row in places:
            sheet.place("cmim", db.DTrans(self.x(column), self.y(row)), w=size, l=size)

        # Tie the dummies together and to their own bottom plates
        for (column, row) in places:
            if not self.dummy((column, row)):
                continue
            x, y = self.x(column), self.y(row)
            for other in ((column, row + 1), (column + 1, row)):
                if other not in places or not self.dummy(other) or (other[0] != column and row != self.rows):
                    continue
                if other[0] == column:
                    sheet.rect("Metal5", x - 0.6, y + unit, x + unit + 0.6, self.y(row + 1))
                    sheet.rect("TopMetal1", x + unit / 2 - 0.82, y + unit - inset - 0.1, x + unit / 2 + 0.82,
                               self.y(row + 1) + inset + 0.1)
                    sheet.via("Metal5", "TopMetal1", x + unit / 2, (y + unit + self.y(row + 1)) / 2)
                else:
                    sheet.rect("Metal5", x + unit, y - 0.6, self.x(column + 1), y + unit + 0.6)
                    sheet.rect("TopMetal1", x + unit - inset - 0.1, y + unit / 2 - 0.82, self.x(column + 1) + inset + 0.1,
                               y + unit / 2 + 0.82)
                    sheet.via("Metal5", "TopMetal1", (x + unit + self.x(column + 1)) / 2, y + unit / 2)

        # Bridge the top plates up each column
        exits = []
        for column in range(self.columns):
            x = self.x(column) + unit / 2
            active = [row for row in range(self.rows) if not self.dummy((column, row))]
            assert active == list(range(len(active))), f"column {column} of {self.model} has a gap"
            for row in active[:-1]:
                sheet.rect("TopMetal1", x - 1.0, self.y(row) + unit - inset - 0.1, x + 1.0,
                           self.y(row + 1) + inset + 0.1)
            sheet.rect("TopMetal1", x - 1.0, -0.3, x + 1.0, self.y(0) + inset + 0.5)
            exits.append((OUT[self.half_of[column]], x, "TopMetal1"))

            # Run a bottom-plate track for each net under the column
            half = self.half_of[column]
            nets = list(dict.fromkeys(bottom_net(self.model, half, self.cells[column, row][1]) for row in active))
            for index, net in enumerate(nets):
                track = x + (index - (len(nets) - 1) / 2) * TRACK_PITCH
                mine = [row for row in active if bottom_net(self.model, half, self.cells[column, row][1]) == net]
                for row in mine:
                    sheet.via("Metal2", "Metal5", track, self.y(row) + unit / 2, rows=3)
                sheet.rect("Metal2", track - 0.15, -0.3, track + 0.15, self.y(max(mine)) + unit / 2 + 0.6)
                exits.append((net, track, "Metal2"))

        # Take the ring down to vss at both sides
        for column in (-1, self.columns):
            x = self.x(column) + unit / 2
            sheet.via("Metal2", "Metal5", x, self.y(0) + unit / 2, rows=3)
            sheet.rect("Metal2", x - 0.15, -0.3, x + 0.15, self.y(0) + unit / 2 + 0.6)
            exits.append((VSS, x, "Metal2"))
        return cell, exits

    def report(self):
        half_width = (self.columns / 2 + 1) * self.pitch_x
        print(f"biquad_p: {self.model} array of {self.columns} columns by {self.rows} rows of {self.unit:g} um units "
              f"and {len(self.ring()) + sum(cell is None for cell in self.cells.values())} dummies, "
              f"{half_width * 2:.1f} um wide")
        centre_x = 0.0
        centre_y = (self.y(0) + self.y(self.rows - 1)) / 2
        for half in HALVES:
            for group in groups(self.model):
                mine = [place for place, cell in self.cells.items() if cell == (half, group)]
                if mine:
                    along = sum(self.x(c) + self.unit / 2 for c, _ in mine) / len(mine) - centre_x
                    across = sum(self.y(r) for _, r in mine) / len(mine) - centre_y
                    print(f"biquad_p:   {self.model} {half} {group}: {len(mine)} units, centroid "
                          f"{along:+.1f}, {across:+.1f} um")


ARRAYS = {model: Array(model) for model in (C2, C1)}
for array in ARRAYS.values():
    array.report()


# Device rows ----------------------------------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("biquad_p")
SHEET = Sheet(layout, top)


def item(kind, nets, w, l, ng, ways, well=None):
    """One device or one part of one: ways gives each terminal's channels, up or down from the row."""
    return dict(kind=kind, nets=nets, w=w, l=l, ng=ng, ways=ways, well=kind == "pmos" if well is None else well)


def extent(entry):
    if entry["kind"] == "rppd":
        return -0.5, entry["l"] + 1.72
    return -2.63, mos_width(entry["w"], entry["l"], entry["ng"]) + 1.07


def pieces(role, half, count):
    """A device of the half as count equal parts."""
    part = PARTS[role]
    assert part["ng"] % count == 0, f"{part['name']} has {part['ng']} fingers, which do not split in {count}"
    return [(part["kind"], half_nets(role, half), part["w"] / count, part["l"], part["ng"] // count)] * count


def fewest(role):
    part = PARTS[role]
    return next(k for k in range(1, part["ng"] + 1)
                if part["ng"] % k == 0 and mos_width(part["w"] / k, part["l"], part["ng"] // k) <= ACTIVE)


class Row:
    """A row of devices drawn in its own cell, each side outwards from the centre. A flipped row has its gates at
    the top and lies on y = 0; a plain one hangs from y = 0."""

    def __init__(self, name, flipped):
        self.name, self.flipped = name, flipped
        self.cell = layout.create_cell(name)
        self.sheet = Sheet(layout, self.cell)
        self.entries = {"p": [], "n": []}   # (along, entry)
        self.pins = []                      # (net, x, y, metal, way)
        self.height = 0.0

    def pen(self, side, flip):
        pen = Pen(self.sheet, side == "p")
        if flip:
            pen.trans = db.DTrans(db.DTrans.R180 if side == "p" else db.DTrans.M0)
        return pen

    def add(self, side, entry, along=None):
        if along is None:
            placed = self.entries[side]
            if placed:
                last_along, last = placed[-1]
                gap = WELL_GAP if last["well"] != entry["well"] else 0.0
                along = last_along + extent(last)[1] - extent(entry)[0] + gap
            else:
                along = -extent(entry)[0] + 1.0
        self.entries[side].append((along, entry))
        return along

    def end(self, side):
        along, entry = self.entries[side][-1]
        return along + extent(entry)[1]

    def draw(self):
        for side in HALVES:
            for along, entry in self.entries[side]:
                self.draw_one(side, along, entry)

    def draw_one(self, side, along, entry):
        w, l, ng, nets = entry["w"], entry["l"], entry["ng"], entry["nets"]
        if entry["kind"] == "rppd":
            top_y = w + 0.4 if self.flipped else 0.0
            pins, _ = lying(Pen(self.sheet, side == "p"), "rppd", w, l, along, top_y, nets)
            terminals = "ab"
            self.height = max(self.height, w + 0.4)
        else:
            pen = self.pen(side, self.flipped)
            pins, bottom = mos(pen, entry["kind"], w, l, ng, along, 0.0, nets)
            terminals = "dgsb"
            finger, y = w / ng, -0.5
            if nets["b"] == nets["s"]:
                # Join the tap to the source bar
                pen.rect("Metal1", along - 2.3, y + 0.24, along - 0.9, y + 0.5)
                pen.rect("Metal1", along - 2.3, y - 0.6, along - 1.9, y + 0.5)
            if entry["well"]:
                pen.rect("NWell", along - 2.91, y + 0.31, along + mos_width(w, l, ng) + 0.31,
                         y - max(finger, 1.0) - 0.33)
            self.height = max(self.height, -bottom + 0.4)
        for terminal, (net, x, y, metal) in zip(terminals, pins):
            for way in entry["ways"].get(terminal, ()):
                self.pins.append((net, x, y, metal, way))


def mos_item(spec, ways, well=None):
    kind, nets, w, l, ng = spec
    return item(kind, nets, w, l, ng, ways, well)


ROWS = {}

# Draw the matched block
# The follower and the feedback device of both halves in two rows, each device in two parts: half p's on the
# left of the upper row and the right of the lower one, half n's the other way round, so that both are
# common-centroid and each half is the other's mirror image.
upper, lower = Row("matched_upper", True), Row("matched_lower", False)
for role in ("follower", "feedback"):
    assert PARTS[role]["ng"] % 2 == 0, f"{PARTS[role]['name']} needs an even finger count to be split in two"
UPPER_WAYS = {"follower": {"g": ("up",), "d": ("up", "down"), "s": ("down",)},
              "feedback": {"g": ("up",), "d": ("down",), "s": ("down",)}}
LOWER_WAYS = {"follower": {"g": ("down",), "d": ("up", "down"), "s": ("up",)},
              "feedback": {"g": ("down",), "d": ("up",), "s": ("up",)}}
for side in HALVES:
    along = 4.0
    for role in ("follower", "feedback"):
        a, b = pieces(role, side, 2)[0], pieces(role, SIDE_OF[side], 2)[0]
        upper.add(side, mos_item(a, UPPER_WAYS[role]), along)
        lower.add(side, mos_item(b, LOWER_WAYS[role]), along)
        width = mos_width(a[2], a[3], a[4])
        along += width + 1.07 + 2.63 + (WELL_GAP + 0.31 if role == "follower" else 0.0)
MATCHED_END = max(upper.end("p"), lower.end("p"))

# Add the sink and the degeneration beside the upper row, the C2 switches beside the lower one
for side in HALVES:
    spec = pieces("sink", side, 1)[0]
    along = upper.add(side, mos_item(spec, {"g": ("up",), "d": ("down",), "s": ("down",)}),
                      MATCHED_END + WELL_GAP + 2.63)
    degeneration = PARTS["degeneration"]
    upper.add(side, item("rppd", half_nets("degeneration", side), degeneration["w"], degeneration["l"], 1,
                         {"a": ("down",), "b": ("down",)}))
    for bit in (3, 2, 1, 0):
        entry = switch(C2, side, bit)
        spec = ("nmos", entry["nets"], entry["w"], entry["l"], entry["ng"])
        lower.add(side, mos_item(spec, {"g": ("down",), "d": ("down",), "s": ("down",), "b": ("down",)}),
                  None if bit != 3 else MATCHED_END + 3.2)
ROWS["upper"], ROWS["lower"] = upper, lower

# Add the C1 switches and the output sources
switches, sources = Row("switches", False), Row("sources", False)
for side in HALVES:
    for bit in (0, 1, 2, 3):
        entry = switch(C1, side, bit)
        spec = ("nmos", entry["nets"], entry["w"], entry["l"], entry["ng"])
        switches.add(side, mos_item(spec, {"g": ("down",), "d": ("up",), "s": ("up",)}))
    count = fewest("source")
    for index, spec in enumerate(pieces("source", side, count)):
        sources.add(side, mos_item(spec, {"g": ("down",), "d": ("down",), "s": ("down",)}),
                    13.0 if index == 0 else None)
ROWS["switches"], ROWS["sources"] = switches, sources
for row in ROWS.values():
    row.draw()

# Cover each side's sources with one n-well
for side in HALVES:
    first, last = sources.entries[side][0], sources.entries[side][-1]
    finger = first[1]["w"] / first[1]["ng"]
    Pen(sources.sheet, side == "p").rect("NWell", first[0] - 2.91, -0.19, last[0] + extent(last[1])[1] - 0.76,
                                         -0.5 - max(finger, 1.0) - 0.33)
print(f"biquad_p: matched block {2 * MATCHED_END:.1f} um wide, rows out to "
      + ", ".join(f"{name} {max(row.end(side) for side in HALVES):.1f}" for name, row in ROWS.items()) + " um")

ARRAY_CELLS = {model: array.draw(layout) for model, array in ARRAYS.items()}
ARRAY_HALF = max((array.columns / 2 + 1) * array.pitch_x + 0.6 for array in ARRAYS.values())


# Floorplan --------------------------------------------------------------------------------------------------
# From the top: channel A, the upper matched row, B, the lower matched row, C, the C2 array (open side up), the
# C1 array (open side down), E, the C1 switches, F, the output sources, G.

STACK = ["A", "upper", "B", "lower", "C", C2, C1, "E", "switches", "F", "sources", "G"]
CHANNELS = {name: [] for name in STACK if len(name) == 1}   # (net, x, key, way) with key naming the source


def neighbour(name, way):
    index = STACK.index(name) + (-1 if way == "up" else 1)
    return STACK[index]


# Collect the taps into the channels
for name, row in ROWS.items():
    for index, (net, x, y, metal, way) in enumerate(row.pins):
        CHANNELS[neighbour(name, way)].append((net, x, (name, index), "above" if way == "down" else "below"))
for model, (cell, exits) in ARRAY_CELLS.items():
    way = "up" if model == C2 else "down"
    for index, (net, x, metal) in enumerate(exits):
        if metal != "TopMetal1":
            CHANNELS[neighbour(model, way)].append((net, x, (model, index), "below" if way == "up" else "above"))

# Place the lanes
# Long nets run on Metal5 (the outputs on TopMetal2) beside everything, and tap each channel's track on their
# side; the lanes that pass the arrays keep clear of them.
LANES = []   # (net, side, x, layer, width, channels)


def lane_clear(x, width, channels, layer):
    for name in channels:
        if any(abs(px - x) < CLEAR + width / 2 for _, px, _, kind in CHANNELS[name] if kind in ("above", "stub")):
            return False
    return all(abs(lx - x) >= (width + lw) / 2 + (4.0 if "TopMetal2" in (layer, other) else 1.2)
               for _, _, lx, other, lw, _ in LANES)


def add_lane(net_by_side, layer, width, channels, start):
    x = start
    while not (lane_clear(-x, width, channels, layer) and lane_clear(x, width, channels, layer)):
        x += 0.1
    for side, net in net_by_side.items():
        lane_x = -x if side == "p" else x
        LANES.append((net, side, lane_x, layer, width, channels))
        for name in channels:
            CHANNELS[name].append((net, lane_x, None, "lane"))


BESIDE = ARRAY_HALF + 1.5
add_lane(OUT, "TopMetal2", 2.0, ["B", "G"], BESIDE + 1.0)
add_lane({half: VSS for half in HALVES}, "Metal5", 1.0, ["B", "C", "E", "G"], BESIDE)
add_lane({half: outer(SSF["p"], "vbn") for half in HALVES}, "Metal5", 0.5, ["A", "G"], BESIDE)
for bit in (3, 2, 1, 0):
    net = outer(BANK[C2, "p"], f"d{bit}")
    add_lane({half: net for half in HALVES}, "Metal5", 0.5, ["C", "F", "G"], BESIDE)
for terminal in ("in", "xg"):
    add_lane({half: outer(SSF[half], terminal) for half in HALVES}, "Metal5", 0.5, ["A", "C"], 0.5)

# Place the stubs
# Each port ends in a Metal4 stub at its edge: the inputs and loop nodes at the top, each half's on its own side,
# and the rest at the bottom.
STUBS = []   # (net, x, width, channel, way)


def passes(channels, name):
    order = sorted(STACK.index(channel) for channel in channels)
    return order[0] <= STACK.index(name) <= order[-1]


def stub_clear(x, width, name):
    if any(abs(px - x) < CLEAR + width / 2 for _, px, _, kind in CHANNELS[name] if kind in ("above", "stub")):
        return False
    if any(abs(lx - x) < (width + lw) / 2 + 1.0 for _, _, lx, _, lw, channels in LANES if passes(channels, name)):
        return False
    return all(abs(sx - x) >= (width + sw) / 2 + STUB_GAP for _, sx, sw, channel, _ in STUBS if channel == name)


for terminal in ("in", "xg", "xd"):
    x = 1.5
    while not stub_clear(-x, STUB, "A"):
        x += 0.1
    for half in HALVES:
        net = outer(SSF[half], terminal)
        STUBS.append((net, -x if half == "p" else x, STUB, "A", "up"))
        CHANNELS["A"].append((net, STUBS[-1][1], None, "stub"))
BOTTOM = [VSS, VDD, outer(SSF["p"], "vbp"), outer(SSF["p"], "vbn")] + [outer(BANK[C1, "p"], f"d{bit}")
                                                                     for bit in (3, 2, 1, 0)]
x = -sum(WIDE_STUB if net in (VSS, VDD) else STUB for net in BOTTOM) / 2 - STUB_GAP * (len(BOTTOM) - 1) / 2
for net in BOTTOM:
    width = WIDE_STUB if net in (VSS, VDD) else STUB
    while not stub_clear(x + width / 2, width, "G"):
        x += 0.1
    STUBS.append((net, x + width / 2, width, "G", "down"))
    CHANNELS["G"].append((net, x + width / 2, None, "stub"))
    x += width + STUB_GAP + 0.05
x = 1.0
while not (stub_clear(-x, STUB, "G") and stub_clear(x, STUB, "G")):
    x += 0.1
for half in HALVES:
    STUBS.append((OUT[half], -x if half == "p" else x, STUB, "G", "down"))
    CHANNELS["G"].append((OUT[half], STUBS[-1][1], None, "stub"))
assert {net for net, *_ in STUBS} == set(PORTS), "a port has no stub"

# Assign the tracks
# Each half's nets keep to their own end of the channel, with the shared ones between them; nets whose spans are 3 um apart or more share a track, so that the halves' nets of one kind, each on its own
# side, are not drawn side by side.
TRACKS = {}   # channel -> {net: offset from the channel's top}
HEIGHT = {}
for name, points in CHANNELS.items():
    spans = {}
    for net, x, *_ in points:
        spans.setdefault(net, []).append(x)
    nets = sorted(spans, key=lambda net: ({"p": 0, "n": 2}.get(HALF_OF.get(net), 1), net))
    shared = []   # (width, [(left, right)], [nets])
    for net in nets:
        width = 1.0 if net in (VSS, VDD) else WIRE
        left, right = min(spans[net]), max(spans[net])
        for track_width, taken, members in shared:
            if track_width == width and all(right + 3.0 < a or left - 3.0 > b for a, b in taken):
                taken.append((left, right))
                members.append(net)
                break
        else:
            shared.append((width, [(left, right)], [net]))
    # Keep the outputs' tracks further from their neighbours
    offset, tracks = MARGIN, {}
    for index, (width, _, members) in enumerate(shared):
        wide_gap = index and set(members + shared[index - 1][2]) & set(OUT.values())
        offset += 2.0 if wide_gap else 0.0
        for net in members:
            tracks[net] = offset + width / 2
        offset += width + WIRE_GAP
    TRACKS[name], HEIGHT[name] = tracks, offset - WIRE_GAP + MARGIN
    lone = [net for net in nets if len([p for p in points if p[0] == net]) < 2]
    assert not lone, f"channel {name}: {', '.join(lone)} would end in a single tap"

# Stack the floorplan
Y = {}         # each part's origin
y = 0.0
for name in STACK:
    if name in CHANNELS:
        Y[name] = y          # its top
        y -= HEIGHT[name]
    elif name in ROWS:
        row = ROWS[name]
        Y[name] = y - row.height - 0.2 if row.flipped else y - 0.2
        y -= row.height + 0.4
    else:
        array = ARRAYS[name]
        height = array.y(array.rows) + array.unit + 0.6
        Y[name] = y if name == C2 else y - height - 1.0
        y -= height + (1.0 if name == C1 else 0.0)
for name, row in ROWS.items():
    top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, Y[name])))
for model, (cell, _) in ARRAY_CELLS.items():
    trans = db.DTrans(db.DTrans.M0, db.DVector(0, Y[model])) if model == C2 else db.DTrans(0, Y[model])
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def track_y(name, net):
    return Y[name] - TRACKS[name][net]


def point_y(key):
    source, index = key
    if source in ROWS:
        return ROWS[source].pins[index][2] + Y[source]
    return Y[source] + 0.3 if source == C2 else Y[source] - 0.3


def metal_of(key):
    source, index = key
    return ROWS[source].pins[index][3] if source in ROWS else "Metal2"


# Routing ------------------------------------------------------------------------------------------------------

rect, via = SHEET.rect, SHEET.via

# Route the channels
# Taps come down into a channel on Metal4 and up into it on Metal2; the tracks run on Metal3.
for name, points in CHANNELS.items():
    spans = {}
    for net, x, key, kind in points:
        spans.setdefault(net, []).append(x)
        ty = track_y(name, net)
        if kind == "above":
            py, metal = point_y(key), metal_of(key)
            via(metal, "Metal4", x, py)
            rect("Metal4", x - 0.15, ty - 0.15, x + 0.15, py + 0.15)
            via("Metal3", "Metal4", x, ty)
        elif kind == "below":
            py, metal = point_y(key), metal_of(key)
            via(metal, "Metal2", x, py)
            rect("Metal2", x - 0.15, py - 0.15, x + 0.15, ty + 0.15)
            via("Metal2", "Metal3", x, ty)
    for net, xs in spans.items():
        width = 1.0 if net in (VSS, VDD) else WIRE
        rect("Metal3", min(xs) - 0.4, track_y(name, net) - width / 2, max(xs) + 0.4, track_y(name, net) + width / 2)

# Collect the top plates
# Each half's column straps come out on TopMetal1 to a TopMetal2 collector beside the array, which its lane
# crosses on its way down.
COLLECTOR_Y = {}
for model, (cell, exits) in ARRAY_CELLS.items():
    edge = Y[model]
    # Half p's collector is the nearer one at C2 and the farther one at C1, so that both halves' straps match
    for k, half in enumerate(HALVES if model == C2 else HALVES[::-1]):
        step = MARGIN + COLLECTOR / 2 + k * (COLLECTOR + 2.5)
        COLLECTOR_Y[model, half] = edge + step if model == C2 else edge - step
    for net, x, metal in exits:
        if metal != "TopMetal1":
            continue
        half = next(h for h in HALVES if OUT[h] == net)
        cy = COLLECTOR_Y[model, half]
        rect("TopMetal1", x - 1.0, min(edge, cy) - 1.0, x + 1.0, max(edge, cy) + 1.0)
        via("TopMetal1", "TopMetal2", x, cy)
    for half in HALVES:
        xs = [x for net, x, metal in exits if metal == "TopMetal1" and net == OUT[half]]
        xs += [lane_x for net, side, lane_x, layer, _, _ in LANES if net == OUT[half]]
        cy = COLLECTOR_Y[model, half]
        rect("TopMetal2", min(xs) - 1.0, cy - COLLECTOR / 2, max(xs) + 1.0, cy + COLLECTOR / 2)

# Draw the lanes
for net, side, x, layer, width, channels in LANES:
    ys = [track_y(name, net) for name in channels]
    if layer == "TopMetal2":
        ys += [COLLECTOR_Y[model, side] for model in ARRAYS]
        for name in channels:
            via("Metal3", "TopMetal2", x, track_y(name, net))
    else:
        for name in channels:
            via("Metal3", "Metal5", x, track_y(name, net))
    rect(layer, x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)

# Run the stubs out to the edges and label the ports
box = top.dbbox()
EDGES = {"up": Y["A"], "down": Y["G"] - HEIGHT["G"]}
assert box.top <= EDGES["up"] and box.bottom >= EDGES["down"], "a shape lies beyond the pin edges"
for net, x, width, name, way in STUBS:
    ty = track_y(name, net)
    via("Metal3", "Metal4", x, ty)
    end = EDGES[way]
    rect("Metal4", x - width / 2, min(ty - 0.15, end), x + width / 2, max(ty + 0.15, end))
    SHEET.label(net, "Metal4", x, end + (-0.5 if way == "up" else 0.5))

Path("build/gds").mkdir(parents=True, exist_ok=True)
layout.write("build/gds/biquad_p.gds")
box = top.dbbox()
for net, x, width, name, way in STUBS:
    print(f"biquad_p:   stub {net} at {x:+.2f} um, {width:g} um wide, {way}")
print(f"biquad_p: {len(LANES)} lanes, {len(STUBS) + 2} pin stubs, channels "
      + ", ".join(f"{name} {len(TRACKS[name])}" for name in CHANNELS))
print(f"biquad_p: wrote build/gds/biquad_p.gds, {box.width():.1f} x {box.height():.1f} um")
