"""biquad_n layout"""

import sys
from pathlib import Path

import klayout.db as db

# Take the banks from the table that writes their netlists
sys.path.insert(0, "spice")
from make_banks import BANKS as BANK_TABLE, FEED, SWITCH_LENGTH as SWITCH_L  # noqa: E402

# Sizes, in step with spice/ssf_n.spice (um); re-sync them when it changes
SSF = {  # the elements of ssf_n: kind, terminals as nets of ssf_n, then w, l, ng (MOS) or w, l
    "m1": ("nmos", ("xd", "in", "out"), 18, 0.3, 6),
    "m2": ("nmos", ("out", "gate", "vss"), 68, 0.13, 16),
    "m3": ("pmos", ("xd", "vbp", "vdd"), 336, 1.0, 42),
    "m4": ("pmos", ("out", "vbp", "vdd"), 32, 1.0, 4),
    "shift": ("rhigh", ("xg", "gate"), 4, 15),
    "bottom": ("rhigh", ("gate", "vss"), 4, 23),
    "bypass": ("cmim", ("xg", "gate"), 11, 11),
}
BANKS = {bank: {key: BANK_TABLE["bank_n_" + bank][key] for key in ("fixed", "lsb", "switch_um")} for bank in ("c1", "c2")}
UNIT = BANK_TABLE["bank_n_c1"]["unit"]
assert BANK_TABLE["bank_n_c2"]["unit"] == UNIT, "one array holds equal units"
CORE = (13, 14)                              # rows and columns of active units, inside a ring of dummies

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vbp", "d3", "d2", "d1", "d0", "xp", "xgp", "xn", "xgn"]
P = UNIT + 2.0    # array pitch: TopMetal1 straps 2.16 apart, Metal5 plates 0.8 apart
TRACK = 0.54      # track pitch under a column
ACTIVE = 17.0     # longest active area of one device, so that its tap is within 20 um of it (LU.a, LU.b)
SLOT = 3.7        # from a device's active area to the next one's: its drain run, the next tap and source run
R, C = CORE

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("biquad_n")


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, x, y, flip=False, **params):
    """One PCell of SG13_dev, mirrored top to bottom if flip."""
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, flip, x, y)))


def via(bottom, top_layer, x, y, rows=1):
    """A via_stack; a single one gets pads that give its inner metals their least area."""
    place("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=rows)
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)] if rows == 1 else []:
        rect(metal, x - 0.25, y - 0.15, x + 0.25, y + 0.15)


# Nets of a unit, by bank ("c1", "c2" or "dummy"), half ("p" or "n") and group ("f" fixed, or the bit)
def top_net(bank, half):
    return {"c1": "out", "c2": "x"}[bank] + half if bank != "dummy" else "vss"


def bottom_net(bank, half, group):
    if group != "f":
        return f"s{group}_{bank}{half}"
    return "vss" if bank in ("c1", "dummy") else "out" + half


def groups(bank):
    table = BANKS[bank]
    return {"f": table["fixed"], **{bit: table["lsb"] << bit for bit in range(4)}}


def net(name, half):
    """A net of ssf_n as the net of biquad_n that the given half puts on it."""
    if name == "xd":
        return "x" + half
    return name + half if name in ("in", "out", "gate", "xg") else name


# The array's arrangement ------------------------------------------------------------------------------------

def arrange():
    """(column, row) of the core -> (bank, half, group)."""
    totals = {bank: sum(groups(bank).values()) for bank in BANKS}
    odd = [bank for bank in BANKS if totals[bank] % 2]
    assert len(odd) <= 1 and all(sum(n % 2 for n in groups(bank).values()) == totals[bank] % 2 for bank in BANKS), \
        "one odd group at most, which the halves share at the centre"
    assert (C // 2 - 1) % 2 == 0, "the columns beside the centre one go in pairs"
    # Units of the left half of the core, the n half holding the shared odd unit; spare places are dummies
    queue = {half: [[bank, totals[bank] // 2 + (half == "n" and bank in odd)] for bank in BANKS] for half in "pn"}
    spare = R * C // 2 - sum(n for q in queue.values() for _, n in q)
    assert spare >= 0, f"{2 * sum(totals.values())} units do not fit CORE"
    queue["p"].append(["dummy", spare // 2])
    queue["n"].append(["dummy", spare - spare // 2])
    left = {}

    def segment(i, half, rows):
        while not queue[half][0][1] and len(queue[half]) > 1:
            queue[half].pop(0)
        bank, need = queue[half][0]
        assert len(rows) <= need or bank == "dummy", "the banks do not split into the columns of CORE"
        left.update({(C // 2 - 1 - i, r): (bank, half) for r in rows})
        queue[half][0][1] -= len(rows)

    # The centre column: p on top, n below with the shared unit. Then pairs of columns, which give both halves
    # the same segments: a top one of u units in one column and a bottom one of R - u in the other.
    u = R // 2
    segment(0, "p", range(R - u, R))
    segment(0, "n", range(R - u))
    shared = (C // 2, u)  # mirror of the top unit of the centre column's n segment
    for i in range(1, C // 2, 2):
        while not queue["p"][0][1] and len(queue["p"]) > 1:
            queue["p"].pop(0)
        need = queue["p"][0][1]
        u = need if need < R else R // 2 + 1  # a bank that ends here ends with the first segment
        for half, column in (("p", i), ("n", i + 1)):
            segment(column, half, range(R - u, R))
        for half, column in (("p", i + 1), ("n", i)):
            segment(column, half, range(R - u))
    mirror = lambda place: (C - 1 - place[0], R - 1 - place[1])
    grid = left | {mirror(place): unit for place, unit in left.items()}
    if odd:
        grid[shared] = (odd[0], "p")
    arranged = {}
    for bank, half in {unit for unit in grid.values()}:
        mine = [place for place, unit in grid.items() if unit == (bank, half)]
        if bank == "dummy":
            arranged |= {place: (bank, half, "f") for place in mine}
            continue
        distance = lambda place: ((place[0] - (C - 1) / 2) ** 2 + (place[1] - (R - 1) / 2) ** 2, place)
        pairs = sorted((place for place in mine if grid[mirror(place)] == (bank, half) and place < mirror(place)),
                       key=distance)
        # Deal each group's pairs evenly from the centre outwards
        dealt = sorted(((k + 0.5) / (n // 2), str(group), group)
                       for group, n in groups(bank).items() for k in range(n // 2))
        assert len(pairs) == len(dealt)
        for place, (_, _, group) in zip(pairs, dealt):
            arranged[place] = arranged[mirror(place)] = (bank, half, group)
        for place in mine:
            if place not in arranged:
                arranged[place] = (bank, half, next(g for g, n in groups(bank).items() if n % 2))
    return arranged


ARRANGED = arrange()

# Buses under the array, top to bottom, and their widths: first the outputs and x nodes, with static lines between
# them, so that both halves' taps are about as long; then each half's other nets together, vbp between them
def half_buses(half):
    return ([f"s{bit}_c1{half}" for bit in (3, 2, 1, 0)] + [f"s{bit}_c2{half}" for bit in range(4)]
            + ["xg" + half, "gate" + half] + [f"g{bit}_c2{half}" for bit in range(4)] + ["in" + half])


BUSES = (["vss", "outp", "d3", "outn", "d2", "xp", "d1", "xn", "d0"] + half_buses("p") + ["vbp"]
         + half_buses("n")[::-1] + ["vdd"])
WIDE, BUS, GAP = {"vss": 2.0, "vdd": 2.0}, 0.3, 0.34
bus_y, y = {}, -3.6
for name in BUSES:
    width = WIDE.get(name, BUS)
    bus_y[name] = y - width / 2
    y -= width + GAP
CHANNEL = (y + GAP, -3.6)  # bottom and top of the channel
taps = []  # (net, x, y, layer, width): a vertical run from (x, y) to the net's bus


def pin(name, x, y, metal, layer):
    """A terminal on metal, its via up to the run's layer, and its run."""
    if metal != layer:
        via(*sorted((metal, layer), key=METALS.index), x, y)
    taps.append((name, x, y, layer, 0.3))


# The MIM array ----------------------------------------------------------------------------------------------

def column(i):
    """{row: (top net, bottom net)} of array column i, the landing rows 0 and R + 1 on their strap's net, and
    its tracks' nets from left to right: the top bank's strap, fixed part and bits, then the bottom bank's bits,
    fixed part and strap."""
    if i in (0, C + 1):
        return {j: ("vss", "vss") for j in range(R + 2)}, ["vss"], {"vss": "Metal2"}
    units = [ARRANGED[i - 1, r] for r in range(R)]
    cells = {r + 1: (top_net(*unit[:2]), bottom_net(*unit)) for r, unit in enumerate(units)}
    cells[0], cells[R + 1] = (cells[1][0],) * 2, (cells[R][0],) * 2
    (above, half_above, _), (below, half_below, _) = units[-1], units[0]
    bits = lambda bank, half, order: [bottom_net(bank, half, bit) for bit in order if (bank, half, bit) in units]
    nets = ([cells[R + 1][0], bottom_net(above, half_above, "f")] + bits(above, half_above, (3, 2, 1, 0))
            + bits(below, half_below, (0, 1, 2, 3)) + [bottom_net(below, half_below, "f"), cells[0][0]])
    nets = [name for name in dict.fromkeys(nets) if any(name == b for _, b in cells.values())]
    # Metal2 and Metal3 in turn from each edge, so that a net's metal follows its role, not its column
    above_count = sum(1 for name in nets if any(b == name for t, b in cells.values() if t == cells[R + 1][0]))
    metal = {name: ("Metal2", "Metal3")[(k if k < above_count else len(nets) - 1 - k) % 2] for k, name in enumerate(nets)}
    return cells, nets, metal


for i in range(C + 2):
    x = i * P
    cells, nets, metal = column(i)
    assert len(nets) <= 13, f"column {i} needs {len(nets)} tracks"
    slot = {name: x + UNIT / 2 + (k - (len(nets) - 1) / 2) * TRACK for k, name in enumerate(nets)}
    for j, (_, bottom) in cells.items():
        place("cmim", x, j * P, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
        via(metal[bottom], "Metal5", slot[bottom], j * P + UNIT / 2, rows=3)
    for name in nets:  # each track goes over to Metal4 under the landings, above the channel
        highest = max(j for j in cells if cells[j][1] == name) * P + UNIT / 2 + 0.4
        rect(metal[name], slot[name] - 0.12, -2.9, slot[name] + 0.12, highest)
        via(metal[name], "Metal4", slot[name], -2.4, rows=3)
        taps.append((name, slot[name], -2.4, "Metal4", 0.24))
    # One strap for each run of a top net; the runs at the ends go down through their landings
    runs = []
    for j in range(R + 2):
        if runs and cells[j][0] == cells[runs[-1][-1]][0]:
            runs[-1].append(j)
        else:
            runs.append([j])
    assert len(runs) <= 2, f"column {i} has {len(runs)} straps"
    for run in runs:
        low = -2.42 if run[0] == 0 else run[0] * P + 0.08
        high = (R + 1) * P + UNIT + 2.42 if run[-1] == R + 1 else run[-1] * P + UNIT - 0.08
        rect("TopMetal1", x + 0.08, low, x + UNIT - 0.08, high)
    for landing in (-1.6, (R + 1) * P + UNIT + 1.6):
        rect("Metal5", x - 0.6, landing - 1.0, x + UNIT + 0.6, landing + 1.0)
        via("Metal5", "TopMetal1", x + UNIT / 2, landing)
ARRAY_RIGHT = (C + 1) * P + UNIT + 0.6


# Devices ----------------------------------------------------------------------------------------------------

def mos(kind, w, l, ng, x, y, flip, d, g, s, layer):
    """A MOS with its drain, gate and source runs and a body tap on its left; returns where the next one goes.

    Local frame: the active area from (0, 0) to (width, finger), the gate bar above it, the source bar under it,
    the drain bar across its middle; flip mirrors it top to bottom, so that the gate bar faces the channel.
    """
    side = -1 if flip else 1
    finger, pitch = w / ng, l + 0.38
    width = ng * pitch + 0.3
    lrect = lambda metal, x1, y1, x2, y2: rect(metal, x + x1, y + side * y1, x + x2, y + side * y2)
    place(kind, x, y, flip, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    strip = lambda k: 0.15 + k * pitch
    gates = [0.34 + k * pitch + l / 2 for k in range(ng)]
    # Gate: poly bar over the fingers' ends, contacts, Metal1 bar
    lrect("GatPoly", gates[0] - 0.15, finger + 0.12, gates[-1] + 0.15, finger + 0.52)
    for gx in gates:
        lrect("Cont", gx - 0.08, finger + 0.29, gx + 0.08, finger + 0.45)
    lrect("Metal1", gates[0] - 0.2, finger + 0.24, gates[-1] + 0.2, finger + 0.5)
    # Source: even strips down to a Metal1 bar that reaches out left
    for k in range(0, ng + 1, 2):
        lrect("Metal1", strip(k) - 0.08, -0.3, strip(k) + 0.08, 0.1)
    lrect("Metal1", -1.0, -0.5, strip(ng - ng % 2) + 0.08, -0.24)
    # Drain: odd strips up to a Metal2 bar that reaches out right
    rows = max(1, int((finger + 0.12) / 0.41))
    for k in range(1, ng + 1, 2):
        via("Metal1", "Metal2", x + strip(k), y + side * finger / 2, rows=rows)
    lrect("Metal2", strip(1) - 0.1, finger / 2 - 0.2, width + 0.9, finger / 2 + 0.2)
    # Body tap
    tap = max(1.0, finger)
    place("ptap1" if kind == "nmos" else "ntap1", x - 2.6, y, flip, w="1u", l=f"{tap:g}u")
    body = "vss" if kind == "nmos" else "vdd"
    for name, lx, ly, metal in ((d, width + 0.75, finger / 2, "Metal2"), (g, sum(gates) / ng, finger + 0.37, "Metal1"),
                                (s, -0.75, -0.37, "Metal1"), (body, -2.1, tap / 2, "Metal1")):
        pin(name, x + lx, y + side * ly, metal, layer)
    return x + width + SLOT


def parts(l, ng, least=1):
    """How many equal devices one of ng fingers is drawn as, each no longer than ACTIVE."""
    return next(k for k in range(least, ng + 1) if ng % k == 0 and ng // k * (l + 0.38) + 0.3 <= ACTIVE)


def resistor(w, l, x, y, a, b, layer):
    """An rhigh above the channel, its bottom at y, end a at its top, end b at its bottom moved right."""
    place("rhigh", x, y + l + 0.41, True, w=f"{w:g}u", l=f"{l:g}u")
    rect("Metal1", x + 0.02, y, x + w + 0.9, y + 0.26)
    pin(a, x + w / 2, y + l + 0.69, "Metal1", layer)
    pin(b, x + w + 0.7, y + 0.13, "Metal1", layer)
    return x + w + 1.5


def capacitor(w, l, x, y, a, b, layer):
    """A cap_cmim above the channel, its bottom at y: top plate a down through a landing, bottom plate b."""
    place("cmim", x + 0.6, y + 2.9, w=f"{w:g}u", l=f"{l:g}u")
    rect("TopMetal1", x + 0.68, y, x + 0.52 + w, y + 2.9 + l - 0.08)
    rect("Metal5", x + 0.6 + w / 2 - 1.6, y + 0.4, x + 0.6 + w / 2 + 0.6, y + 1.6)
    via("Metal5", "TopMetal1", x + 0.6 + w / 2, y + 1.0)
    pin(a, x + 0.6 + w / 2 - 1.1, y + 1.0, "Metal5", layer)
    pin(b, x + 0.6 + w / 2 + 1.6, y + 2.9 + l / 2, "Metal5", layer)
    return x + w + 2.2


# The switches: a row under the channel, each bit's gate from its code line (bank_n_c1) or its feed (bank_n_c2)
switches = [(bank, half, bit) for half in "pn" for bank in BANKS for bit in range(4)]
x = ARRAY_RIGHT - sum((1 << bit) * (SWITCH_L + 0.38) + 0.3 + SLOT for _, _, bit in switches)
for bank, half, bit in switches:
    table = BANKS[bank]
    finger = table["switch_um"] * table["lsb"]
    gate = f"d{bit}" if bank == "c1" else f"g{bit}_c2{half}"
    x = mos("nmos", finger * (1 << bit), SWITCH_L, 1 << bit, x, CHANNEL[0] - 1.0 - finger - 0.52, False,
            f"s{bit}_{bank}{half}", gate, "vss" if bank == "c1" else "out" + half, "Metal2")

# The PMOS current sources, right of the array next to the channel, in one n-well
x0 = x = ARRAY_RIGHT + 3.5
y = CHANNEL[1] + 1.0
height = 0.0
for name in [name for name in SSF if SSF[name][0] == "pmos"]:
    kind, terminals, w, l, ng = SSF[name]
    k = parts(l, ng)
    finger = w / ng
    for half in "pnnp" * (k // 2) + "pn" * (k % 2):  # the halves' parts interleaved
        x = mos(kind, w / k, l, ng // k, x, y + finger + 0.52, True, *(net(t, half) for t in terminals), "Metal2")
    height = max(height, finger)
rect("NWell", x0 - 2.91, y + 0.21, x - SLOT + 0.31, y + height + 0.83)

# Above them: M1 and M2 of both halves in one common-centroid row (ABBA, each device in two, same orientation)
# between the two halves' M2 gate dividers and bypasses, then the C2 switches' gate feeds
def divider(x, half):
    for name in SSF:
        kind, terminals, w, l = SSF[name][:4]
        if kind in ("rhigh", "cmim"):
            x = (resistor if kind == "rhigh" else capacitor)(w, l, x, y, *(net(t, half) for t in terminals), "Metal4")
    return x


x, y = ARRAY_RIGHT + 3.5, y + height + 3.5
x = divider(x, "p") + 2.6
nmos = [name for name in SSF if SSF[name][0] == "nmos"]
for name, half in [(name, half) for name in nmos for half in "pn"] + [(name, half) for name in reversed(nmos) for half in "np"]:
    kind, terminals, w, l, ng = SSF[name]
    k = parts(l, ng, 2) // 2 * 2
    assert ng % k == 0 and k == 2, f"{name} is drawn as two devices of {ng // 2} fingers"
    x = mos(kind, w / k, l, ng // k, x, y + w / ng + 0.52, True, *(net(t, half) for t in terminals), "Metal4")
x = divider(x - SLOT + 1.5, "n")
for half in "pn":
    for bit in range(4):
        x = resistor(*FEED, x, y, f"d{bit}", f"g{bit}_c2{half}", "Metal4")

# The channel: each bus spans its taps, each tap runs straight to it ---------------------------------------------
for name in BUSES:
    mine = [tap for tap in taps if tap[0] == name]
    assert mine, f"nothing reaches the bus {name}"
    width = WIDE.get(name, BUS)
    xs = [tap[1] for tap in mine]
    rect("Metal3", min(xs) - 0.5, bus_y[name] - width / 2, max(xs) + 0.5, bus_y[name] + width / 2)
    for _, tx, ty, layer, run in mine:
        rect(layer, tx - run / 2, min(ty, bus_y[name]) - 0.1, tx + run / 2, max(ty, bus_y[name]) + 0.1)
        via("Metal2", "Metal3", tx, bus_y[name]) if layer == "Metal2" else via("Metal3", "Metal4", tx, bus_y[name])
    if name in PORTS:
        top.shapes(layout.layer(30, 25)).insert(db.DText(name, db.DTrans(min(xs) - 0.3, bus_y[name])))
assert not {tap[0] for tap in taps} - set(BUSES)

Path("build/gds").mkdir(parents=True, exist_ok=True)
layout.write("build/gds/biquad_n.gds")
box = top.dbbox()
print(f"biquad_n: {box.width():.1f} x {box.height():.1f} um, {len(ARRANGED)} places in the array's core")
