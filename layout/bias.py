"""bias layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, "layout")
from draw import KINDS, Pen, Sheet, lying, mos, mos_width, read_subckt, size_um  # noqa: E402

UNIT_GAP = 0.52      # between the active areas of two units in a mirror row
RAIL_GAP = 0.7       # from a unit's active area to its row's tap rail
SLOT = 4.0           # from a device's active area to the next one's in the lower row: its drain tap, the next tap
ACTIVE = 17.0        # longest active area of one part, so that its tap is within 20 um of it (LU.a, LU.b)
TRACK, TRACK_GAP = 0.3, 0.5
RISER, RISER_GAP = 0.5, 1.6
POWER = 2.0          # width of the vdd and vss stubs
MIM_GAP = 5.0        # between the MIMs, for the lower one's landing and TopMetal1 spacing (1.64 um)
LANDING = 2.2        # from a MIM's edge to its top plate's landing
PSD = (14, 0)


# Read the circuit -----------------------------------------------------------------------------------------------

PORTS, INSTANCES = read_subckt("spice/bias.spice", "bias")
VDD, VSS = "vdd", "vss"
assert {VDD, VSS} <= set(PORTS), "bias needs vdd and vss ports"
DEVICES = {}
for name, nodes, model, parameters in INSTANCES:
    assert model in KINDS, f"bias's {name} is a {model}, which this script cannot draw"
    kind, terminals = KINDS[model]
    assert len(nodes) == len(terminals), f"bias's {name} has {len(nodes)} nodes"
    DEVICES[name] = dict(name=name, kind=kind, nets=dict(zip(terminals, nodes)), w=size_um(parameters, "w"),
                         l=size_um(parameters, "l"), ng=int(float(parameters.get("ng", "1"))))


def finger(device):
    return round(device["w"] / device["ng"], 6), device["l"]


def diode(kind, gate):
    (name,) = [name for name, device in DEVICES.items() if device["kind"] == kind
               and device["nets"]["d"] == device["nets"]["g"] and (gate is None or device["nets"]["g"] == gate)
               and device["nets"]["s"] == (VSS if kind == "nmos" else VDD)]
    return name


# Group the mirrors on their references' units
# The NMOS reference is the diode on iref, the PMOS one the PMOS diode; every device on the same unit and rail
# joins its mirror.
REFERENCE = {"nmos": diode("nmos", "iref"), "pmos": diode("pmos", None)}
RAIL = {"nmos": VSS, "pmos": VDD}
GROUPS = {kind: [name for name, device in DEVICES.items() if device["kind"] == kind
                 and device["nets"]["s"] == RAIL[kind] and finger(device) == finger(DEVICES[reference])]
          for kind, reference in REFERENCE.items()}
for kind, names in GROUPS.items():
    print(f"bias: {kind} mirror on {finger(DEVICES[REFERENCE[kind]])[0]:g}/{finger(DEVICES[REFERENCE[kind]])[1]:g} "
          f"um units: " + ", ".join(f"{name} {DEVICES[name]['ng']}" for name in names))

# Sort the rest
# Single-finger switches on a rail join their mirror's row; resistors on the mirrors' gate lines lie at the end
# of the NMOS row; the other NMOS and resistors form the lower row, and the MIMs stand beside.
GATES = {DEVICES[name]["nets"]["g"] for names in GROUPS.values() for name in names}
SWITCHES = {kind: [name for name, device in DEVICES.items() if device["kind"] == kind
                   and name not in GROUPS[kind] and device["ng"] == 1 and device["nets"]["s"] == RAIL[kind]]
            for kind in RAIL}
FILTERS = [name for name, device in DEVICES.items() if device["kind"] in ("rhigh", "rppd")
           and {device["nets"]["a"], device["nets"]["b"]} <= GATES]
LOWER = [name for name, device in DEVICES.items() if device["kind"] != "cmim" and name not in FILTERS
         and not any(name in group for group in (*GROUPS.values(), *SWITCHES.values()))]
MIMS = {kind: [name for name, device in DEVICES.items() if device["kind"] == "cmim"
               and device["nets"]["t"] in {DEVICES[member]["nets"]["g"] for member in GROUPS[kind]}]
        for kind in RAIL}
assert all(DEVICES[name]["kind"] == "pmos" for name in GROUPS["pmos"] + SWITCHES["pmos"])
assert not any(DEVICES[name]["kind"] == "pmos" for name in LOWER), "every PMOS must stand in the PMOS row"
assert all(len(names) == 1 for names in MIMS.values()), "one MIM for each gate line"
assert {name for names in MIMS.values() for name in names} == {name for name, device in DEVICES.items()
                                                                if device["kind"] == "cmim"}
for kind, (name,) in MIMS.items():
    assert DEVICES[name]["nets"]["b"] == RAIL[kind], f"{name}'s bottom plate must be on {RAIL[kind]}"


def interleave(names):
    """The devices' units along a row, symmetric about its centre so that every device's centroid is there."""
    counts = {name: DEVICES[name]["ng"] for name in names}
    odd = [name for name, n in counts.items() if n % 2]
    assert len(odd) <= 1, f"{', '.join(odd)} have odd unit counts, so no symmetric row holds them all"
    half = {name: n // 2 for name, n in counts.items()}
    length, placed, order = sum(half.values()), dict.fromkeys(half, 0), []
    for position in range(length):
        name = max(half, key=lambda name: (half[name] * (position + 1) / length - placed[name], half[name]))
        placed[name] += 1
        order.append(name)
    return order + odd + order[::-1]


# Planning --------------------------------------------------------------------------------------------------------

class Part:
    """One device, or one part of one, in a row: its span along the row from its origin, its height, the taps it
    sends up and down (terminal, net, direction), and a function that draws it at (x, top_y) and returns its pins
    (net, x, y, metal, direction)."""

    def __init__(self, name, left, right, height, taps, draw):
        self.name, self.left, self.right, self.height, self.taps, self.draw = name, left, right, height, taps, draw
        self.x = None


def grid(value):
    """A length on the 5 nm drawing grid."""
    return round(value * 200) / 200


def unit(sheet, device, w, x, base, flip, rail_reach=None):
    """One finger, its gate pad on the base side and its drain and source towards the other side; the source joins
    a rail on Metal1 at rail_reach, or else comes up to Metal2 as a pin. Returns its pins."""
    kind, l, nets = device["kind"], device["l"], device["nets"]
    trans = db.DTrans(0, flip, x, base)
    toward, away = ("down", "up") if flip else ("up", "down")
    gate, drain, middle = 0.34 + l / 2, 0.15 + l + 0.38, grid(w / 2)
    rows = max(1, int((w + 0.12) / 0.41))
    sheet.place(kind, trans, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    # Contact the gate below the finger
    sheet.rect("GatPoly", gate - 0.15, -0.52, gate + 0.15, -0.12, trans)
    sheet.rect("Cont", gate - 0.08, -0.45, gate + 0.08, -0.29, trans)
    sheet.rect("Metal1", gate - 0.2, -0.5, gate + 0.2, -0.24, trans)
    pad = trans * db.DPoint(gate, -0.37)
    pins = [(nets["g"], pad.x, pad.y, "Metal1", away)]
    # Bring the drain up to Metal2 and the source to the rail or to Metal2
    for strip, net in ((drain, nets["d"]), (0.15, nets["s"])):
        if strip == 0.15 and rail_reach is not None:
            sheet.rect("Metal1", 0.07, w - 0.2, 0.23, rail_reach, trans)
            continue
        sheet.place("via_stack", trans * db.DTrans(strip, middle), b_layer="Metal1", t_layer="Metal2",
                    vn_columns=1, vn_rows=rows)
        point = trans * db.DPoint(strip, middle)
        pins.append((net, point.x, point.y, "Metal2", toward))
    return pins


def unit_parts(name, w, flip, height, rail_reach=None):
    """Single-finger parts of width w for the device's fingers, in a row of the given height."""
    device = DEVICES[name]
    toward, away = ("down", "up") if flip else ("up", "down")
    taps = [("g", device["nets"]["g"], away), ("d", device["nets"]["d"], toward)]
    taps += [("s", device["nets"]["s"], toward)] if rail_reach is None else []

    def draw(x, top_y):
        base = top_y - 0.52 if flip else top_y - height + 0.52
        return unit(SHEET, device, w, x, base, flip, rail_reach)
    return Part(name, 0.0, mos_width(w, device["l"], 1), height, taps, draw)


def mirror_row(kind):
    """The interdigitated mirror and its switches, as parts of one row; each part's height is the row's."""
    order = interleave(GROUPS[kind]) + SWITCHES[kind]
    widest = max(DEVICES[name]["w"] / DEVICES[name]["ng"] for name in order)
    height = 0.52 + widest + RAIL_GAP + 1.0
    parts = [unit_parts(name, DEVICES[name]["w"] / DEVICES[name]["ng"], kind == "nmos", height,
                        widest + RAIL_GAP + 0.5) for name in order]
    return parts, widest, height


def mos_parts(name):
    """A MOS of the lower row drawn by mos(), in equal parts no longer than ACTIVE; a diode's drain taps down
    with its gate."""
    device = DEVICES[name]
    w, l, ng = device["w"], device["l"], device["ng"]
    # Draw fingers whose middle is off the drawing grid one by one, since mos() taps the drain there
    if abs(grid(w / ng / 2) - w / ng / 2) > 1e-6:
        return [unit_parts(name, w / ng, False, w / ng + 0.62) for _ in range(ng)]
    k = next(k for k in range(1, ng + 1) if ng % k == 0 and mos_width(w / k, l, ng // k) <= ACTIVE)
    nets = device["nets"]
    drain = "down" if nets["d"] == nets["g"] else "up"
    taps = [("d", nets["d"], drain), ("g", nets["g"], "down"), ("s", nets["s"], "up"), ("b", nets["b"], "up")]
    directions = [direction for _, _, direction in taps]
    height = 0.5 + max(w / ng + 0.52, w / ng)

    def draw(x, top_y):
        pins, _ = mos(PEN, device["kind"], w / k, l, ng // k, x, top_y, nets)
        return [(*pin, direction) for pin, direction in zip(pins, directions)]
    return [Part(f"{name}.{index}" if k > 1 else name, -2.63, mos_width(w / k, l, ng // k) + 1.07, height, taps,
                 draw) for index in range(k)]


def lying_part(name):
    device = DEVICES[name]
    w, l = device["w"], device["l"]

    def draw(x, top_y):
        pins, _ = lying(PEN, device["kind"], w, l, x, top_y, device["nets"])
        return [(*pin, "up") for pin in pins]
    return Part(name, -0.5, l + 1.72, w + 0.4, [("a", device["nets"]["a"], "up"), ("b", device["nets"]["b"], "up")],
                draw)


def line_up(parts, start, gap):
    """Place parts along a row from start, gap apart; returns where the row ends."""
    along = start
    for part in parts:
        part.x = along - part.left
        along = part.x + part.right + gap
    return along - gap


# Lay out the rows along x
# The PMOS mirror on top, the NMOS mirror below it with the gate-line filters, then the other NMOS and resistors.
PMOS_ROW, PMOS_WIDEST, PMOS_HEIGHT = mirror_row("pmos")
NMOS_ROW, NMOS_WIDEST, NMOS_HEIGHT = mirror_row("nmos")
START = 1.5
PMOS_END = line_up(PMOS_ROW, START, UNIT_GAP)
NMOS_END = line_up(NMOS_ROW, START, UNIT_GAP)
FILTER_PARTS = [lying_part(name) for name in FILTERS]
FILTER_END = line_up(FILTER_PARTS, NMOS_END + 2.0, 1.0)
NMOS_ROW += FILTER_PARTS
mos_lower = [part for name in LOWER if DEVICES[name]["kind"] in ("nmos", "pmos") for part in mos_parts(name)]
resistors = [lying_part(name) for name in LOWER if DEVICES[name]["kind"] in ("rhigh", "rppd")]
assert all(DEVICES[name]["kind"] in ("nmos", "rhigh", "rppd") for name in LOWER)
LOWER_END = line_up(mos_lower, START, SLOT - 2.63 - 1.07)
LOWER_END = line_up(resistors, LOWER_END + 1.5, 1.0)
LOWER_ROW = mos_lower + resistors
ROWS = [PMOS_ROW, NMOS_ROW, LOWER_ROW]
ROW_HEIGHTS = [PMOS_HEIGHT, NMOS_HEIGHT, max(part.height for part in LOWER_ROW)]
LEFT_END = max(PMOS_END, FILTER_END, LOWER_END)
for name, parts in zip(("PMOS mirror", "NMOS mirror", "lower"), ROWS):
    print(f"bias: {name} row: " + " ".join(part.name for part in parts))

# Report the mirrors' centroids
for kind, parts in (("pmos", PMOS_ROW), ("nmos", NMOS_ROW)):
    units = [part for part in parts if part.name in GROUPS[kind]]
    centre = sum(part.x + part.right / 2 for part in units) / len(units)
    for name in GROUPS[kind]:
        mine = [part.x + part.right / 2 for part in units if part.name == name]
        offset = sum(mine) / len(mine) - centre
        assert abs(offset) < 1e-6, f"{name}'s centroid is {offset:.3f} um off its row's"
        print(f"bias:   {name}: {len(mine)} units from {min(mine):.1f} to {max(mine):.1f} um, centroid at the "
              f"row's, {centre:.1f} um")

# Gather each channel's nets
# Channel k lies above row k; each channel holds the upper row's down taps on its upper tracks and the lower
# row's up taps on its lower ones, so that taps from both sides never meet.
CHANNELS = len(ROWS) + 1
SIDES = {}   # (channel, side) -> nets
for index, parts in enumerate(ROWS):
    for part in parts:
        for _, net, direction in part.taps:
            key = (index, "lower") if direction == "up" else (index + 1, "upper")
            SIDES.setdefault(key, [])
            if net not in SIDES[key]:
                SIDES[key].append(net)


# Vertical plan ---------------------------------------------------------------------------------------------------

def track_width(net):
    return 0.6 if net in (VDD, VSS) else TRACK


TRACK_Y, ROW_TOP, y = {}, [], 0.0
for index in range(CHANNELS):
    y -= 1.0
    for side in ("upper", "lower"):
        for net in SIDES.get((index, side), []):
            TRACK_Y[index, side, net] = y - track_width(net) / 2
            y -= track_width(net) + TRACK_GAP
    y -= 1.0 - TRACK_GAP
    if index < len(ROWS):
        ROW_TOP.append(y)
        y -= ROW_HEIGHTS[index]

# Choose the risers
# A net on more than one track, a port, a rail or a MIM plate gets a Metal4 riser. A port's stands over the MIMs
# and goes on up to the top edge as its pin; any other's stands over the middle of its taps, to keep its tracks
# short.
TRACKS_OF = {}
for (index, side, net), track_y in TRACK_Y.items():
    TRACKS_OF.setdefault(net, []).append(track_y)
RISER_NETS = [net for net in PORTS] + sorted(net for net, ys in TRACKS_OF.items() if len(ys) > 1 and net not in PORTS)
MIM_X = LEFT_END + 3.0
RISER_X, along = {}, MIM_X + 2.0
for net in sorted(PORTS, key=lambda net: (net not in (VSS, VDD), PORTS.index(net))):
    width = POWER if net in (VDD, VSS) else RISER
    RISER_X[net] = along + width / 2
    along += width + RISER_GAP
for net in RISER_NETS[len(PORTS):]:
    places = [part.x + (part.left + part.right) / 2 for parts in ROWS for part in parts
              if any(tap_net == net for _, tap_net, _ in part.taps)]
    x = grid((min(places) + max(places)) / 2)
    while any(abs(x - other) < RISER + RISER_GAP for other in RISER_X.values()):
        x += 0.05
    RISER_X[net] = x
MIM_SIZE = {kind: (DEVICES[MIMS[kind][0]]["w"], DEVICES[MIMS[kind][0]]["l"]) for kind in RAIL}
assert along < MIM_X + min(size[0] for size in MIM_SIZE.values()), "the risers do not fit under the MIMs"
print(f"bias: {len(TRACK_Y)} tracks in {CHANNELS} channels, risers for " + " ".join(RISER_X))


# Drawing ---------------------------------------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")
SHEET = Sheet(layout, top)
PEN = Pen(SHEET, False)
rect, via = SHEET.rect, SHEET.via
REACH = {}   # net -> heights its riser must reach besides its tracks

# Draw the rows
PINS = []
for index, parts in enumerate(ROWS):
    for part in parts:
        PINS += [(index, pin) for pin in part.draw(part.x, ROW_TOP[index])]

# Lay each mirror row's tap rail along its units and out to its riser
for index, kind in ((0, "pmos"), (1, "nmos")):
    units = [part for part in ROWS[index] if part.name in GROUPS[kind] + SWITCHES[kind]]
    left, right = units[0].x - 0.5, units[-1].x + units[-1].right + 0.5
    widest = PMOS_WIDEST if kind == "pmos" else NMOS_WIDEST
    if kind == "pmos":
        rail_y = ROW_TOP[index] - 1.0
        SHEET.place("ntap1", db.DTrans(left, rail_y), w=f"{right - left:.2f}u", l="1u")
        rect("NWell", left - 0.6, rail_y - RAIL_GAP - widest - 0.52 - 0.6, right + 0.6, rail_y + 1.6)
        # Merge the units' p+ implants, which stand closer than their spacing (pSD.b)
        top.shapes(layout.layer(*PSD)).insert(db.DBox(units[0].x - 0.18, rail_y - RAIL_GAP - widest - 0.3,
                                                      units[-1].x + units[-1].right + 0.18, rail_y - RAIL_GAP + 0.3))
    else:
        rail_y = ROW_TOP[index] - 0.52 - widest - RAIL_GAP - 1.0
        SHEET.place("ptap1", db.DTrans(left, rail_y), w=f"{right - left:.2f}u", l="1u")
    net = RAIL[kind]
    rect("Metal1", right - 1.0, rail_y + 0.15, RISER_X[net] + 0.3, rail_y + 0.85)
    via("Metal1", "Metal4", RISER_X[net], rail_y + 0.5)
    REACH.setdefault(net, []).append(rail_y + 0.5)

# Tap every pin to its track
SPANS = {}
for index, (net, x, y, metal, direction) in PINS:
    channel, side = (index, "lower") if direction == "up" else (index + 1, "upper")
    track_y = TRACK_Y[channel, side, net]
    via(metal, "Metal2", x, y)
    low, high = min(y, track_y) - 0.15, max(y, track_y) + 0.15
    if high - low < 0.5:   # least area (M2.d)
        low = high - 0.5 if track_y < y else low
        high = low + 0.5
    rect("Metal2", x - 0.15, low, x + 0.15, high)
    via("Metal2", "Metal3", x, track_y)
    SPANS.setdefault((channel, side, net), []).append(x)

# Check the taps' clearance
taps = [(net, x, min(y, TRACK_Y[key]), max(y, TRACK_Y[key]))
        for index, (net, x, y, metal, direction) in PINS
        for key in [(index, "lower", net) if direction == "up" else (index + 1, "upper", net)]]
for k, (net, x, low, high) in enumerate(taps):
    for other, other_x, other_low, other_high in taps[k + 1:]:
        assert other == net or abs(other_x - x) >= 0.6 or other_high < low - 0.4 or other_low > high + 0.4, \
            f"the taps of {net} and {other} at {x:.2f} and {other_x:.2f} meet"

# Draw the MIMs
# Each stands in the column beside the rows, its top plate up on TopMetal1 to a landing on its line's riser, and
# its bottom plate down onto its rail's riser.
mim_top = -3.4
for kind in ("pmos", "nmos"):
    (name,) = MIMS[kind]
    w, l = MIM_SIZE[kind]
    nets = DEVICES[name]["nets"]
    bottom = mim_top - l
    SHEET.place("cmim", db.DTrans(MIM_X + 0.6, bottom), w=f"{w:g}u", l=f"{l:g}u")
    x = RISER_X[nets["t"]]
    rect("TopMetal1", x - 1.0, mim_top - 1.0, x + 1.0, mim_top + LANDING + 0.82)
    via("Metal4", "TopMetal1", x, mim_top + LANDING)
    REACH.setdefault(nets["t"], []).append(mim_top + LANDING)
    SHEET.place("via_stack", db.DTrans(RISER_X[nets["b"]], bottom + l / 2), b_layer="Metal4", t_layer="Metal5",
                vn_columns=3, vn_rows=3)
    REACH.setdefault(nets["b"], []).append(bottom + l / 2)
    print(f"bias: {name} of {w:g} x {l:g} um, {nets['t']} over {nets['b']}")
    mim_top = bottom - 0.6 - MIM_GAP

# Run the tracks
for (channel, side, net), xs in SPANS.items():
    ends = xs + ([RISER_X[net]] if net in RISER_X else [])
    half = track_width(net) / 2
    track_y = TRACK_Y[channel, side, net]
    rect("Metal3", min(ends) - 0.3, track_y - half, max(ends) + 0.3, track_y + half)
    if net in RISER_X:
        via("Metal3", "Metal4", RISER_X[net], track_y)

# Raise the risers and label the ports
for net, x in RISER_X.items():
    heights = TRACKS_OF.get(net, []) + REACH.get(net, [])
    assert heights, f"{net} reaches nothing"
    half = (POWER if net in (VDD, VSS) else RISER) / 2
    high = 0.0 if net in PORTS else max(heights) + 0.3
    rect("Metal4", x - half, min(heights) - 0.3, x + half, high)
    if net in PORTS:
        SHEET.label(net, "Metal4", x, -0.5)
assert set(PORTS) <= set(RISER_X)

Path("build/gds").mkdir(parents=True, exist_ok=True)
layout.write("build/gds/bias.gds")
box = top.dbbox()
assert abs(box.top) < 1e-6, f"a shape reaches {box.top:.2f} um above the pins' edge"
print(f"bias: {len(PINS)} taps, ports " + " ".join(f"{net}@{RISER_X[net] - box.left:.1f}" for net in PORTS))
print(f"bias: wrote build/gds/bias.gds, {box.width():.1f} x {box.height():.1f} um")
