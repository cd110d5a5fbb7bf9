"""biquad_n layout"""

import itertools
import sys
from pathlib import Path

import klayout.db as db

# Read the bank table and the netlist reader
sys.path.insert(0, "spice")
sys.path.insert(0, "layout")
from make_banks import BANKS as BANK_TABLE, FEED, SWITCH_LENGTH  # noqa: E402
from draw import (KINDS, LAYERS, Level, Pen, Sheet, capacitor, lying, mos, mos_pins, mos_width, read_subckt,  # noqa: E402
                  standing)
from wiring import value as number  # noqa: E402

GAP_X, GAP_Y = 3.0, 2.0      # between MIM units; the wider one keeps the columns' plates apart
BRIDGE = 2.0                 # TopMetal1 from unit to unit in a column
TRACK = 1.1                  # pitch of the bottom-plate tracks under a column
COLLECTOR, COLLECTOR_GAP = 2.0, 4.0
ACTIVE = 17.0                # longest active area of one device, so that its tap is within 20 um of it (LU.a, LU.b)
SLOT = 3.7                   # from a device's active area to the next one's: its drain run, the next tap and source run
MOST_UNITS = 250


# Read the circuit ---------------------------------------------------------------------------------------------

LEVEL = Level("biquad_n")
PORTS, INSTANCES, outer, instance_of = LEVEL.ports, LEVEL.instances, LEVEL.outer, LEVEL.instance_of


HALVES = "pn"  # p on the left, n on the right as its mirror image
SSF = {half: instance_of("ssf_n", half) for half in HALVES}
BANK_MODELS = sorted({model for model, _ in INSTANCES.values() if model in BANK_TABLE})
BANK = {(model, half): instance_of(model, half) for model in BANK_MODELS for half in HALVES}
VSS, VDD = outer(SSF["p"], "vss"), outer(SSF["p"], "vdd")
_, SSF_DEVICES = read_subckt("spice/ssf_n.spice", "ssf_n")


def device(kind, half, nets, w, l, ng=1, source="ssf"):
    return dict(kind=kind, half=half, nets=nets, w=w, l=l, ng=ng, source=source)


# List both halves' devices
DEVICES = []
for half in HALVES:
    for name, nodes, model, parameters in SSF_DEVICES:
        assert model in KINDS, f"ssf_n's {name} is a {model}, which this script cannot draw"
        kind, terminals = KINDS[model]
        assert len(nodes) == len(terminals), f"ssf_n's {name} has {len(nodes)} nodes"
        nets = {terminal: outer(SSF[half], node) for terminal, node in zip(terminals, nodes)}
        DEVICES.append(device(kind, half, nets, number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6,
                              int(number(parameters.get("ng", "1"))), name))
    for model in BANK_MODELS:
        table, bank = BANK_TABLE[model], BANK[model, half]
        for bit in range(4):
            gate = f"g{bit}" if table["feed"] else f"d{bit}"
            nets = {"d": outer(bank, f"s{bit}"), "g": outer(bank, gate), "s": outer(bank, "bot"),
                    "b": outer(bank, "vss")}
            DEVICES.append(device("nmos", half, nets, table["switch_um"] * (table["lsb"] << bit), SWITCH_LENGTH,
                                  1 << bit, "switch"))
            if table["feed"]:
                nets = {"a": outer(bank, f"d{bit}"), "b": outer(bank, f"g{bit}"), "s": outer(bank, "vss")}
                DEVICES.append(device("rhigh", half, nets, *FEED, source="feed"))

# Sort the nets by role
COLLECTORS = [outer(BANK[model, half], "top") for model in BANK_MODELS for half in HALVES]
X = {half: outer(BANK[BANK_MODELS[-1], half], "top") for half in HALVES}
OUT = {half: outer(BANK[BANK_MODELS[0], half], "top") for half in HALVES}
assert set(COLLECTORS) == set(X.values()) | set(OUT.values())
assert {outer(BANK[model, half], "bot") for model in BANK_MODELS for half in HALVES} <= set(COLLECTORS) | {VSS}
# Each x lies beside one output and each output beside two, and no x beside its own output
COLLECTORS = [X["p"], OUT["n"], OUT["p"], X["n"]]
BITS = {outer(BANK[model, half], f"s{bit}") for model in BANK_MODELS for half in HALVES for bit in range(4)}
print(f"biquad_n: {len(DEVICES)} devices besides the MIM units, from spice/ssf_n.spice and the bank table")


# The array's arrangement ----------------------------------------------------------------------------------------

UNIT = BANK_TABLE[BANK_MODELS[0]]["unit"]
assert all(BANK_TABLE[model]["unit"] == UNIT for model in BANK_MODELS), "one array holds equal units"
PITCH_X, PITCH_Y = UNIT + GAP_X, UNIT + GAP_Y


def counts(model):
    """Units of each group of a bank, the fixed part first and then the bits from the most significant."""
    table = BANK_TABLE[model]
    return {"f": table["fixed"], **{bit: table["lsb"] << bit for bit in (3, 2, 1, 0)}}


def top_net(model, half):
    return outer(BANK[model, half], "top")


def bottom_net(model, half, group):
    return outer(BANK[model, half], "bot" if group == "f" else f"s{group}")


def chunks(model, twin, rows):
    """The columns of one twin of a bank, twin 0 holding the odd units: the fixed part first, then the bits."""
    units = [group for group, n in counts(model).items() for _ in range((n + 1 - twin) // 2)]
    k = -(-sum((n + 1) // 2 for n in counts(model).values()) // rows)
    sizes = [len(units) // k + (index < len(units) % k) for index in range(k)]
    return [units[sum(sizes[:index]):sum(sizes[:index + 1])] for index in range(k)]


def plan(rows):
    """Columns whose bottom plates mix an output with other nets, and units with dummies, for a column height."""
    mixed = sum(len({group == "f" for group in chunk}) > 1 for model in BANK_MODELS for twin in (0, 1)
                for chunk in chunks(model, twin, rows) if bottom_net(model, "p", "f") != VSS)
    columns = 4 * sum(len(chunks(model, 0, rows)) for model in BANK_MODELS)
    return mixed, columns * rows + columns + 2 + 2 * rows


ROWS = min(range(6, 33), key=lambda rows: (plan(rows)[1] > MOST_UNITS, plan(rows)))
assert plan(ROWS)[1] <= MOST_UNITS, f"no column height keeps the array at {MOST_UNITS} units"

# List the left side's columns
# The right side holds their mirror images with the halves swapped, so that each half's parasitics are the
# other's. The odd unit of a group goes to twin 0, which stands on the left for p and on the right for n.
SIDE = [(model, half, twin, index) for model in BANK_MODELS for half, twin in (("p", 0), ("n", 1))
        for index in range(len(chunks(model, 0, ROWS)))]
COLUMNS = 2 * len(SIDE)


def mirror(column):
    model, half, twin, index = column
    return model, "pn"[half == "p"], twin, index


def nets_of(column):
    """Top net and bottom nets of a column, or of the ring (None)."""
    if column is None:
        return VSS, {VSS}
    model, half, twin, index = column
    return top_net(model, half), {bottom_net(model, half, group) for group in chunks(model, twin, ROWS)[index]}


def cost(order):
    """Whether a bank's centroid is more than half a column off, the worst wiring between columns on a collector
    net, the worst offset of a group's centroid, and the total wiring."""
    full = [None] + list(order) + [mirror(column) for column in reversed(order)] + [None]
    wiring = dict.fromkeys(COLLECTORS, 0.0)
    for a, b in zip(full, full[1:]):
        (top_a, bottoms_a), (top_b, bottoms_b) = nets_of(a), nets_of(b)
        for top, bottoms, other_top, other_bottoms in ((top_a, bottoms_a, top_b, bottoms_b),
                                                       (top_b, bottoms_b, top_a, bottoms_a)):
            if top in wiring and top != other_top:
                wiring[top] += 4.0   # facing top plates
            strip = next(iter(bottoms))
            if len(bottoms) == 1 and strip in wiring and other_bottoms != bottoms:
                wiring[strip] += 7.0   # a column-long bottom plate facing another net's plates
    sums = {}
    for place, column in enumerate(full[1:-1]):
        model, half, twin, index = column
        for group in chunks(model, twin, ROWS)[index]:
            for key in ((model, half), (model, half, group)):
                total, n = sums.get(key, (0.0, 0))
                sums[key] = (total + place, n + 1)
    offset = {key: abs(total / n - (COLUMNS - 1) / 2) for key, (total, n) in sums.items()}
    banks = max(value for key, value in offset.items() if len(key) == 2)
    groups = max(value for key, value in offset.items() if len(key) == 3)
    return banks > 0.5 + 1e-9, max(wiring.values()), round(groups, 6), sum(wiring.values())


ORDER = min(itertools.permutations(SIDE), key=cost)
FULL = list(ORDER) + [mirror(column) for column in reversed(ORDER)]


def stack(units):
    """Rows of a column's units: the smallest group at the centre, the largest at both ends."""
    centre = (len(units) - 1) / 2
    slots = sorted(range(len(units)), key=lambda row: (abs(row - centre), row))
    rows, groups = {}, sorted(set(units), key=lambda group: (units.count(group), str(group)))
    for group in groups:
        for _ in range(units.count(group)):
            rows[slots[len(rows)]] = group
    return rows


# Fill the array
# A cell is (model, half, group), or None for a dummy; the ring is column -1, column COLUMNS and row ROWS.
CELLS = {}
for column, (model, half, twin, index) in enumerate(FULL):
    rows = stack(chunks(model, twin, ROWS)[index])
    for row in range(ROWS):
        CELLS[column, row] = (model, half, rows[row]) if row in rows else None
for column in range(-1, COLUMNS + 1):
    CELLS[column, ROWS] = None
for row in range(ROWS):
    CELLS[-1, row] = CELLS[COLUMNS, row] = None
DUMMIES = sum(cell is None for cell in CELLS.values())
print(f"biquad_n: MIM array of {COLUMNS} columns by {ROWS} rows of {UNIT:g} um units, {len(CELLS)} units with "
      f"{DUMMIES} dummies, columns " + " ".join(f"{model[-2:]}{half}{twin}{index}"
                                                  for model, half, twin, index in FULL))
for model in BANK_MODELS:
    for half in HALVES:
        for group in counts(model):
            mine = [place for place, cell in CELLS.items() if cell == (model, half, group)]
            if mine:
                along = sum(place[0] for place in mine) / len(mine) - (COLUMNS - 1) / 2
                across = sum(place[1] for place in mine) / len(mine) - (ROWS - 1) / 2
                print(f"biquad_n:   {model} {half} {group}: {len(mine)} units, centroid "
                      f"{along * PITCH_X:+.1f}, {across * PITCH_Y:+.1f} um")


def cell_top(place):
    cell = CELLS[place]
    return VSS if cell is None else top_net(*cell[:2])


def cell_bottom(place):
    cell = CELLS[place]
    return VSS if cell is None else bottom_net(*cell)


def mim_x(column):
    return (column - COLUMNS / 2) * PITCH_X + GAP_X / 2


def mim_y(row):
    return row * PITCH_Y


# Drawing ------------------------------------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("biquad_n")
SHEET = Sheet(layout, top)
rect, place, via = SHEET.rect, SHEET.place, SHEET.via

PENS = {"p": Pen(SHEET, True), "n": Pen(SHEET, False)}


# The MIM array ----------------------------------------------------------------------------------------------

# Measure the unit's top plate
# The PCell insets it from the MIM by an amount that depends on the unit's size (0.08 um at 5.2 um, 0.41 um at
# 4.6 um), so every strap reaches in by this.
unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"})
INSET = unit_cell.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"])).left

for (column, row) in CELLS:
    place("cmim", db.DTrans(mim_x(column), mim_y(row)), w=f"{UNIT:g}u", l=f"{UNIT:g}u")

# Join bottom plates of one net
for (column, row) in CELLS:
    x, y = mim_x(column), mim_y(row)
    if (column, row + 1) in CELLS and cell_bottom((column, row)) == cell_bottom((column, row + 1)):
        rect("Metal5", x - 0.6, y + UNIT, x + UNIT + 0.6, mim_y(row + 1))
    if row == ROWS and (column + 1, row) in CELLS:
        rect("Metal5", x + UNIT, y - 0.6, mim_x(column + 1), y + UNIT + 0.6)

# Strap the columns and tie the dummies
# A dummy's top plate reaches its neighbour's through a TopVia1 in the gap, onto the ring's joined Metal5.
for (column, row) in CELLS:
    x, y = mim_x(column), mim_y(row)
    for other, vertical in (((column, row + 1), True), ((column + 1, row), False)):
        if other not in CELLS or (not vertical and row != ROWS):
            continue
        if CELLS[column, row] is None and CELLS[other] is None:
            if vertical:
                rect("TopMetal1", x + UNIT / 2 - 0.82, y + UNIT - INSET - 0.1, x + UNIT / 2 + 0.82,
                     mim_y(row + 1) + INSET + 0.1)
                via("Metal5", "TopMetal1", x + UNIT / 2, (y + UNIT + mim_y(row + 1)) / 2)
            else:
                rect("TopMetal1", x + UNIT - INSET - 0.1, y + UNIT / 2 - 0.82, mim_x(column + 1) + INSET + 0.1,
                     y + UNIT / 2 + 0.82)
                via("Metal5", "TopMetal1", (x + UNIT + mim_x(column + 1)) / 2, y + UNIT / 2)
        elif vertical and CELLS[column, row] is not None and CELLS[other] is not None:
            rect("TopMetal1", x + UNIT / 2 - BRIDGE / 2, y + UNIT - INSET - 0.1, x + UNIT / 2 + BRIDGE / 2,
                 mim_y(row + 1) + INSET + 0.1)

# Plan each column's way down
# The top net leaves on TopMetal2, an output's bottom plates joined from row 0 up leave as one Metal5 strip, vss
# reaches the ring through the joined plates at the top, and every other bottom net gets a track under the column.
EXITS = []     # (net, x, layer): down from the array to the net's collector or bit bus
TRACKS = []    # (net, x, layer, rows)
for column in range(COLUMNS):
    x = mim_x(column)
    side = 1 if column >= COLUMNS / 2 else -1
    at = lambda offset: x + UNIT / 2 + side * (offset - UNIT / 2)
    rows = {row: CELLS[column, row] for row in range(ROWS)}
    active = [row for row, cell in rows.items() if cell is not None]
    EXITS.append((cell_top((column, 0)), at(INSET + 1.0), "TopMetal2"))
    tracks = []
    for net in dict.fromkeys(cell_bottom((column, row)) for row in active):
        mine = [row for row in active if cell_bottom((column, row)) == net]
        if net in COLLECTORS and mine == list(range(len(mine))):
            EXITS.append((net, at(UNIT + 0.1), "Metal5"))
        elif net == VSS:
            runs = [row for row in mine if row == 0 or cell_bottom((column, row - 1)) != VSS]
            assert cell_bottom((column, ROWS - 1)) == VSS, f"column {column} has no way to the ring for vss"
            if len(runs) > 1 or mine[0] > 0 and mine[-1] < ROWS - 1:
                tracks.append((net, mine))
        else:
            tracks.append((net, mine))
    for k, (net, mine) in enumerate(tracks):
        slot = at(UNIT / 2 + (k - (len(tracks) - 1) / 2) * TRACK)
        TRACKS.append((net, slot, ("Metal2", "Metal3")[k % 2], mine))

for net, slot, layer, mine in TRACKS:
    for row in mine:
        via(layer, "Metal5", slot, mim_y(row) + UNIT / 2, rows=3)
    if net == VSS:
        rect(layer, slot - 0.12, mim_y(min(mine)) + UNIT / 2 - 0.5, slot + 0.12, mim_y(max(mine)) + UNIT / 2 + 0.5)
    else:
        EXITS.append((net, slot, layer))
        rect(layer, slot - 0.12, -0.5, slot + 0.12, mim_y(max(mine)) + UNIT / 2 + 0.5)


# Devices ----------------------------------------------------------------------------------------------------

def parts(w, l, ng, least=1):
    """Equal parts that one device is drawn as, each no longer than ACTIVE."""
    return next(k for k in range(least, ng + 1) if ng % k == 0 and mos_width(w, l, ng // k) <= ACTIVE)


def role(pin_net):
    return "collector" if pin_net in COLLECTORS else "bit" if pin_net in BITS else "channel"


def has_role(entry, roles):
    return any(role(net) in roles for net in entry["nets"].values())



# Under the array: bit buses, collectors, device row ---------------------------------------------------------

# Stack the bit buses
# Each bit's bus lies beside the other half's, which runs on the other side of the centre.
BIT_PITCH = 1.0
BIT_ORDER = [outer(BANK[model, half], f"s{bit}") for model in BANK_MODELS for bit in range(4) for half in HALVES]
BIT_Y = {net: -4.0 - k * BIT_PITCH for k, net in enumerate(BIT_ORDER)}
COLLECTOR_Y = {net: min(BIT_Y.values()) - 3.0 - COLLECTOR / 2 - k * (COLLECTOR + COLLECTOR_GAP)
               for k, net in enumerate(COLLECTORS)}
ROW_TOP = min(COLLECTOR_Y.values()) - COLLECTOR / 2 - 3.0
RING_DROP = (COLUMNS / 2 + 0.5) * PITCH_X   # each side's ring column comes down to vss here
CLEAR = 0.7                            # between a tap that passes a device and that device's pins


class Item:
    """One device, or one part of one, to be placed in a row: its footprint and pins along the row from its
    origin, and a function that draws it there."""

    def __init__(self, entry, left, right, height, pins, draw, well=False):
        self.entry, self.left, self.right, self.height, self.pins = entry, left, right, height, pins
        self.draw, self.well, self.along, self.band = draw, well, None, None

    def places(self, along=None):
        along = self.along if along is None else along
        return [(along + offset, kind) for offset, kind in self.pins]


def mos_item(entry, w, ng):
    kind, l = entry["kind"], entry["l"]
    offsets = mos_pins(kind, w, l, ng)
    pins = [(offsets[terminal], role(entry["nets"][terminal])) for terminal in "dgsb"]
    height = 0.5 + max(w / ng + 0.52, w / ng)
    draw = lambda pen, along, top_y: mos(pen, kind, w, l, ng, along, top_y, entry["nets"])
    return Item(entry, -2.63, mos_width(w, l, ng) + 1.07, height, pins, draw, kind == "pmos")


def standing_item(entry):
    w, l = entry["w"], entry["l"]
    upper = next(terminal for terminal in "ab" if role(entry["nets"][terminal]) != "channel")
    pins = [(w / 2, role(entry["nets"][terminal])) for terminal in "ab"]
    draw = lambda pen, along, top_y: standing(pen, entry["kind"], w, l, along, top_y, entry["nets"], upper)
    return Item(entry, -0.7, w + 0.7, l + 1.22, pins, draw)


def lying_item(entry):
    w, l = entry["w"], entry["l"]
    pins = [(0.61 + l + 0.28, "channel"), (0.33, "channel")]
    draw = lambda pen, along, top_y: lying(pen, entry["kind"], w, l, along, top_y, entry["nets"])
    return Item(entry, -0.5, l + 1.72, w + 0.4, pins, draw)


def capacitor_item(entry):
    w, l = entry["w"], entry["l"]
    pins = [(0.6 + w / 2 - 1.3, "channel"), (0.6 + w / 2 + 1.6, "channel")]
    draw = lambda pen, along, top_y: capacitor(pen, w, l, along, top_y, entry["nets"])
    return Item(entry, -0.5, w + 1.7, l + 4.2, pins, draw)


def clashes(upper, along_upper, lower, along_lower):
    """Whether taps between two devices in different bands, upper above lower, would meet: a tap up from the
    lower one passes the upper one's pins, a tap down from the upper one passes the lower one's."""
    above, below = upper.places(along_upper), lower.places(along_lower)
    return (any(abs(a - b) < CLEAR for a, kind in below if kind != "channel" for b, _ in above)
            or any(abs(a - b) < CLEAR for a, kind in above if kind == "channel" for b, _ in below))


def pack(items, start, bands, every_pin_up=False, strips=()):
    """Place items along a row of bands from start outwards: each goes where it ends nearest the start, clear of
    its band's other items, of the taps that pass it, of the strips that come down from the array and of the
    ring's way down."""
    placed = []
    for item in items:
        if every_pin_up:
            item.pins = [(offset, "up") for offset, _ in item.pins]
        best = None
        for band in range(bands):
            along = start - item.left
            while True:
                ring = along + item.left < RING_DROP + 1.5 and along + item.right > RING_DROP - 1.5
                ok = along + item.left >= start and not ring
                ok = ok and all(abs(x - strip) >= 1.3 for x, kind in item.places(along) if kind == "collector"
                                for strip in strips)
                for other in placed if ok else []:
                    margin = 2.5 if item.well != other.well else 0.0
                    if other.band == band and along + item.left < other.along + other.right + margin and \
                            other.along + other.left < along + item.right + margin:
                        ok = False
                    elif other.band < band and clashes(other, other.along, item, along) or \
                            other.band > band and clashes(item, along, other, other.along):
                        ok = False
                    if not ok:
                        break
                if ok:
                    break
                along += 0.1
            if best is None or along + item.right < best[0] + item.right - 1e-9:
                best = (along, band)
        item.along, item.band = best
        placed.append(item)
    return placed


PINS = []      # (net, x, y, metal, jog): taps up to the collectors and bit buses, or down to the channel
row_bottom = ROW_TOP

# Draw the matched block
# M1 and M2 of both halves in two rows, each device in two parts: p's on the left of the upper row and the right of
# the lower one, n's the other way round, so that the block is common-centroid and each half the other's mirror
# image.
matched = [name for name, _, model, _ in SSF_DEVICES if KINDS[model][0] == "nmos"]
entries = {(entry["source"], entry["half"]): entry for entry in DEVICES if entry["source"] in matched}
slots, along = [], 3.0
for name in matched:
    entry = entries[name, "p"]
    fingers = ((entry["ng"] + 1) // 2, entry["ng"] // 2)
    assert fingers[1] > 0, f"{name} needs two fingers at least to be split"
    slots.append((name, along, fingers))
    along += max(mos_width(entry["w"], entry["l"], n) for n in fingers) + SLOT
BLOCK_END = along
height = max(0.5 + entries[name, "p"]["w"] / entries[name, "p"]["ng"] + 0.52 for name in matched)
JOG_BAND = 3.0   # between the block's rows
row_tops = [ROW_TOP, ROW_TOP - height - JOG_BAND]

# Step the crossing taps aside
# A tap that would pass a pin of the other row steps aside in the band between the rows; one that meets a pin of
# its own net there ends on it.
block = {0: [], 1: []}
for row, (left, right) in enumerate((("p", "n"), ("n", "p"))):
    for name, start, fingers in slots:
        for side, half in (("p", left), ("n", right)):
            entry = entries[name, half]
            w = entry["w"] * fingers[row] / entry["ng"]
            pins, bottom = mos(PENS[side], "nmos", w, entry["l"], fingers[row], start, row_tops[row], entry["nets"])
            block[row] += [(side, pin) for pin in pins]
            row_bottom = min(row_bottom, bottom)
jogs, levels, JOINS = [], {"Metal4": [], "Metal5": []}, []
for row in (0, 1):
    for side, (net, x, y, metal) in block[row]:
        crossing = (row == 0) == (role(net) == "channel")
        others = [pin[1] for _, pin in block[1 - row]]
        below = [pin for _, pin in block[1] if pin[0] == net and abs(pin[1] - x) < 0.05]
        if row == 0 and crossing and below:
            JOINS.append((x, y, below[0][2], metal))
            continue
        if not crossing or all(abs(x - other) >= CLEAR for other in others):
            PINS.append((net, x, y, metal, None))
            continue
        layer = "Metal4" if role(net) == "channel" else "Metal5"
        taken = [jog_x for jog_layer, jog_x in jogs if jog_layer == layer]
        outwards = 1 if x > 0 else -1
        step = next(k * 0.05 * sign for k in range(1, 80) for sign in (outwards, -outwards)
                    if all(abs(x + k * 0.05 * sign - other) >= CLEAR for other in others + taken)
                    and all(abs(x + k * 0.05 * sign - pin[1]) >= CLEAR for _, pin in block[row] if pin[1] != x))
        span = (min(x, x + step) - 0.5, max(x, x + step) + 0.5)
        level = next(k for k in range(8) if all(span[1] < a or span[0] > b for a, b, n in levels[layer] if n == k))
        levels[layer].append((*span, level))
        jog_y = row_tops[1] + JOG_BAND - 0.5 - 0.7 * level if layer == "Metal4" else row_tops[1] + 0.5 + 0.7 * level
        jogs.append((layer, x + step))
        PINS.append((net, x, y, metal, (x + step, jog_y)))
print(f"biquad_n: {', '.join(matched)} of both halves in a common-centroid block {2 * BLOCK_END:.1f} um wide, "
      f"{len(jogs)} taps stepping aside between its rows")

# Pack the device row
# Each half's other devices that reach the array's nets lie in two bands beside the block: the PMOS first, then
# the switches that hang from an output, then the others.
items = []
for entry in DEVICES:
    if entry["source"] in matched or not has_role(entry, ("collector", "bit")):
        continue
    if entry["kind"] in ("nmos", "pmos"):
        k = parts(entry["w"], entry["l"], entry["ng"])
        items += [mos_item(entry, entry["w"] / k, entry["ng"] // k) for _ in range(k)]
    elif entry["kind"] in ("rhigh", "rppd"):
        items.append(standing_item(entry))
    else:
        raise AssertionError(f"a {entry['kind']} on the array's nets has no place in the device row")
BANDS = 2
priority = lambda item: (item.entry["kind"] != "pmos", item.entry["kind"] == "nmos" and item.entry["nets"]["s"] == VSS)
BAND_PITCH = max(item.height for item in items) + 2.0
for half in HALVES:
    strips = [abs(x) for _, x, layer in EXITS if layer == "Metal5" and (x < 0) == (half == "p")]
    placed = pack(sorted((item for item in items if item.entry["half"] == half), key=priority), BLOCK_END + 2.0, BANDS,
                  strips=strips)
    for item in placed:
        pins, bottom = item.draw(PENS[half], item.along, ROW_TOP - item.band * BAND_PITCH)
        PINS.extend((*pin, None) for pin in pins)
        row_bottom = min(row_bottom, bottom)
    # Cover each PMOS run with n-well
    for band in range(BANDS):
        runs = []
        for item in sorted((item for item in placed if item.band == band), key=lambda item: item.along):
            if item.well and runs and runs[-1][-1].well:
                runs[-1].append(item)
            else:
                runs.append([item])
        for run in runs:
            if run[0].well:
                top_y = ROW_TOP - band * BAND_PITCH - 0.5
                PENS[half].rect("NWell", run[0].along - 2.91, top_y - max(item.height for item in run) + 0.5 - 0.31,
                                run[-1].along + run[-1].right - 0.76, top_y + 0.31)
    print(f"biquad_n: device row of half {half}: {len(placed)} devices out to "
          f"{max(item.along + item.right for item in placed):.1f} um")


# Passive row and channel ------------------------------------------------------------------------------------

ROW_TWO = layout.create_cell("passives")
ROW_TWO_PINS = []
LOWER = {"p": Pen(Sheet(layout, ROW_TWO), True), "n": Pen(Sheet(layout, ROW_TWO), False)}
for half in HALVES:
    mine = [entry for entry in DEVICES if entry["half"] == half and entry["source"] not in matched
            and not has_role(entry, ("collector", "bit"))]
    passives = [capacitor_item(entry) if entry["kind"] == "cmim" else lying_item(entry) for entry in mine
                if entry["source"] != "feed"]
    assert all(entry["kind"] in ("rhigh", "rppd", "cmim") for entry in mine)
    placed = pack(passives, 1.0, 1, every_pin_up=True)
    for item in placed:
        pins, _ = item.draw(LOWER[half], item.along, 0.0)
        ROW_TWO_PINS.extend(pins)
    band_bottom = -max(item.height for item in placed) - 1.5
    # Lay the gate feeds in a stair
    # Each feed lies under the one before it and 1.6 um further out, so that its ends are clear of the others' taps.
    feeds = [lying_item(entry) for entry in mine if entry["source"] == "feed"]
    stair = Item(None, -0.5, FEED[1] + 1.72 + 1.6 * len(feeds), 1.6 * len(feeds),
                 [(offset + 1.6 * k, "up") for k, feed in enumerate(feeds) for offset, _ in feed.pins], None)
    along = 1.0
    while any(abs(a - b) < CLEAR for a, _ in stair.places(along) for item in placed for b, _ in item.places()):
        along += 0.1
    for k, feed in enumerate(feeds):
        pins, _ = feed.draw(LOWER[half], along + 1.6 * k, band_bottom - 1.6 * k)
        ROW_TWO_PINS.extend(pins)
    print(f"biquad_n: passive row of half {half} out to "
          f"{max(along + stair.right, max(item.along + item.right for item in placed)):.1f} um")

# Assign the channel's tracks
# Each net spans its taps, and nets that do not overlap share a track.
taps = {}
for net, x, y, metal, jog in PINS:
    if role(net) == "channel":
        taps.setdefault(net, []).append(jog[0] if jog else x)
for net, x, y, metal in ROW_TWO_PINS:
    taps.setdefault(net, []).append(x)
taps.setdefault(VSS, []).extend((-RING_DROP, RING_DROP))

# Bring every port to a side edge
# The n half's signal ports leave on the right and every other port on the left, each track reaching the edge, so
# that the channel joins the block from outside it.
RIGHT = {outer(SSF["n"], port) for port in ("in", "out", "xd", "xg")}
EXTENT = max(abs(x) for box in (top.dbbox(), ROW_TWO.dbbox()) for x in (box.left, box.right)) + 2.0
EDGE = {net: EXTENT if net in RIGHT else -EXTENT for net in PORTS}
for net in PORTS:
    if net not in COLLECTORS:
        taps.setdefault(net, []).append(EDGE[net])
WIDE = {VSS: 1.0, VDD: 1.0}
tracks, CHANNEL = [], {}
for net in sorted(taps, key=lambda net: (net not in WIDE, min(taps[net]), net)):
    left, right = min(taps[net]) - 0.6, max(taps[net]) + 0.6
    for index, (ends, width) in enumerate(tracks):
        if all(right < a or left > b for a, b in ends) and width == WIDE.get(net, 0.3):
            ends.append((left, right))
            break
    else:
        index = len(tracks)
        tracks.append(([(left, right)], WIDE.get(net, 0.3)))
    CHANNEL[net] = index
y, TRACK_Y = row_bottom - 1.5, []
for ends, width in tracks:
    TRACK_Y.append(y - width / 2)
    y -= width + 0.9
ROW_TWO_TOP = y - 1.0
top.insert(db.DCellInstArray(ROW_TWO.cell_index(), db.DTrans(0, ROW_TWO_TOP)))
print(f"biquad_n: channel of {len(tracks)} tracks for {len(CHANNEL)} nets")


# Routing ----------------------------------------------------------------------------------------------------

def track_y(net):
    return TRACK_Y[CHANNEL[net]]


def tap(net, x, y, metal, jog, layer, end):
    """A vertical run on layer from a pin to the height end, stepping aside at the jog if it has one; returns
    where it ends along the row."""
    via(metal, layer, x, y)
    if jog:
        rect(layer, x - 0.15, min(y, jog[1]) - 0.15, x + 0.15, max(y, jog[1]) + 0.15)
        rect(layer, min(x, jog[0]) - 0.15, jog[1] - 0.15, max(x, jog[0]) + 0.15, jog[1] + 0.15)
        x, y = jog
    rect(layer, x - 0.15, min(y, end) - 0.15, x + 0.15, max(y, end) + 0.15)
    return x


# Route the bit buses
bus_ends = {}
tracks_down = [(net, x, layer) for net, x, layer in EXITS if net in BITS]
for net, x, layer in tracks_down:
    rect(layer, x - 0.12, BIT_Y[net] - 0.15, x + 0.12, -0.4)
    via(layer, "Metal4", x, BIT_Y[net])
    bus_ends.setdefault(net, []).append(x)
for net, x, y, metal, jog in PINS:
    if role(net) != "bit":
        continue
    layers = [layer for layer in ("Metal3", "Metal2") if not any(
        other == layer and abs(other_x - x) < 0.8 and BIT_Y[net] > BIT_Y[other_net]
        for other_net, other_x, other in tracks_down)]
    assert layers and not jog, f"the tap of {net} at {x:.2f} meets a track from the array"
    tap(net, x, y, metal, None, layers[0], BIT_Y[net])
    via(layers[0], "Metal4", x, BIT_Y[net])
    bus_ends.setdefault(net, []).append(x)
for net, xs in bus_ends.items():
    rect("Metal4", min(xs) - 0.3, BIT_Y[net] - 0.15, max(xs) + 0.3, BIT_Y[net] + 0.15)

# Route the collectors
ends = {net: [] for net in COLLECTORS}
landings = {net: [] for net in COLLECTORS}   # Metal5 up to the collector
from_above = []
for net, x, layer in EXITS:
    if net not in COLLECTORS:
        continue
    y = COLLECTOR_Y[net]
    if layer == "TopMetal2":
        rect("TopMetal1", x - 1.0, -2.65, x + 1.0, INSET + 0.5)
        via("TopMetal1", "TopMetal2", x, -1.7)
        rect("TopMetal2", x - 1.0, y, x + 1.0, -1.7)
        via("TopMetal1", "TopMetal2", x, y)
    else:
        rect("Metal5", x - 0.5, y, x + 0.5, 0.0)
        landings[net].append(x)
        from_above.append((x, y))
    ends[net].append(x)
from_above += [(x, -1e9) for x in (-RING_DROP, RING_DROP)]
for net, x, y, metal, jog in PINS:
    if role(net) != "collector":
        continue
    end_x = jog[0] if jog else x
    clash = [(ax, ay) for ax, ay in from_above if abs(ax - end_x) < 1.2 and ay < COLLECTOR_Y[net]]
    assert not clash, f"the tap of {net} at {end_x:.2f} meets a strip from the array at {clash[0][0]:.2f}"
    end_x = tap(net, x, y, metal, jog, "Metal5", COLLECTOR_Y[net])
    landings[net].append(end_x)
    ends[net].append(end_x)
# Land the Metal5 runs
# Runs that arrive closer than two TopVia1 pads allow share one pad.
for net, xs in landings.items():
    xs, y = sorted(xs), COLLECTOR_Y[net]
    groups = [[xs[0]]] if xs else []
    for x in xs[1:]:
        if x - groups[-1][-1] < 0.85:
            groups[-1].append(x)
        else:
            groups.append([x])
    for group in groups:
        rect("Metal5", group[0] - 0.31, y - 0.31, group[-1] + 0.31, y + 0.31)
        via("Metal5", "TopMetal1", (group[0] + group[-1]) / 2, y)
for net, xs in ends.items():
    if net in EDGE:
        xs.append(EDGE[net] - 1.0 if EDGE[net] > 0 else EDGE[net] + 1.0)
    rect("TopMetal1", min(xs) - 1.0, COLLECTOR_Y[net] - COLLECTOR / 2, max(xs) + 1.0, COLLECTOR_Y[net] + COLLECTOR / 2)

# Route the channel
# Taps come down from the device row on Metal4, up from the passive row on Metal2, and the ring down on Metal5.
for x, y, end, metal in JOINS:
    via(metal, "Metal4", x, y)
    rect("Metal4", x - 0.15, end, x + 0.15, y)
spans = {}
for net, x, y, metal, jog in PINS:
    if role(net) != "channel":
        continue
    end_x = tap(net, x, y, metal, jog, "Metal4", track_y(net))
    via("Metal3", "Metal4", end_x, track_y(net))
    spans.setdefault(net, []).append(end_x)
for net, x, y, metal in ROW_TWO_PINS:
    tap(net, x, y + ROW_TWO_TOP, metal, None, "Metal2", track_y(net))
    via("Metal2", "Metal3", x, track_y(net))
    spans.setdefault(net, []).append(x)
for x in (-RING_DROP, RING_DROP):
    rect("Metal5", x - 0.5, track_y(VSS), x + 0.5, 0.0)
    via("Metal3", "Metal5", x, track_y(VSS))
    spans[VSS].append(x)
for net in PORTS:
    if net not in COLLECTORS:
        spans[net].append(EDGE[net] + (-0.5 if EDGE[net] > 0 else 0.5))
for net, xs in spans.items():
    width = WIDE.get(net, 0.3)
    rect("Metal3", min(xs) - 0.5, track_y(net) - width / 2, max(xs) + 0.5, track_y(net) + width / 2)

# Label the ports at their edge
for name in PORTS:
    inward = -0.3 if EDGE[name] > 0 else 0.3
    if name in COLLECTORS:
        layer, y = "TopMetal1", COLLECTOR_Y[name]
    else:
        assert name in spans, f"the port {name} reaches no bus"
        layer, y = "Metal3", track_y(name)
    SHEET.label(name, layer, EDGE[name] + inward, y)

Path("build/gds").mkdir(parents=True, exist_ok=True)
layout.write("build/gds/biquad_n.gds")
box = top.dbbox()
print(f"biquad_n: wrote build/gds/biquad_n.gds, {box.width():.1f} x {box.height():.1f} um")
