"""buffer layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, "layout")
from draw import Pen, Sheet, mos, read_subckt, size_um  # noqa: E402

HALVES = "pn"                # p on the left, n on the right as its mirror image
PART_WIDTH = 10.0            # longest active area of one sink part
PART_GAP = 0.6               # between sink parts
CENTRE_GAP = 2.0             # between the two sink parts beside the axis
NEAR_Y, FAR_Y, TRACK = -1.5, -3.1, 1.0   # output tracks under the sink row
TAP_Y = 4.4                  # substrate tie along the top of the sink row, above its 4 um fingers
WELL_X, WELL_Y = 4.0, 7.5    # inner corner of the n half's isolated p-well
SWITCH_X, SWITCH_TOP = 6.7, -4.8
PD_Y, VSS_LINE = -8.6, (-4.95, -4.35)
STUBS = {"vbn": -12.5, "vss": -4.5, "vdd": 0.0, "pd": 3.5}
WIDE = {"vdd": 2.0, "vss": 2.0}


# Read the circuit ---------------------------------------------------------------------------------------------

PORTS, DEVICES = read_subckt("spice/buffer.spice", "buffer")
VDD, VSS, VBN, PD = "vdd", "vss", "vbn", "pd"
assert {VDD, VSS, VBN, PD} <= set(PORTS), f"buffer's ports are {PORTS}"
INPUT = {half: f"in{half}" for half in HALVES}
OUTPUT = {half: f"out{half}" for half in HALVES}
assert set(PORTS) == {VDD, VSS, VBN, PD} | set(INPUT.values()) | set(OUTPUT.values())

ROLE = {}
for name, nodes, model, parameters in DEVICES:
    half = next((half for half in HALVES if OUTPUT[half] in nodes), None)
    assert half, f"{name} touches neither output"
    if model == "isolbox":
        assert nodes == [OUTPUT[half], VDD, VSS], f"{name}'s p-well, isolation and substrate are {nodes}"
        role = "well"
    else:
        assert model == "sg13_lv_nmos", f"{name} is a {model}, which this script cannot draw"
        drain, gate, source, body = nodes
        if (drain, gate, source, body) == (VDD, INPUT[half], OUTPUT[half], OUTPUT[half]):
            role = "follower"
        elif (drain, gate, source, body) == (OUTPUT[half], VBN, VSS, VSS):
            role = "sink"
        elif (drain, gate, source, body) == (OUTPUT[half], PD, VSS, VSS):
            role = "switch"
        else:
            raise AssertionError(f"{name} ({' '.join(nodes)}) has no place in the buffer")
    assert (role, half) not in ROLE, f"two {role}s in half {half}"
    sizes = {key: size_um(parameters, key) for key in ("w", "l")}
    sizes["ng"] = round(float(parameters.get("ng", "1")))
    ROLE[role, half] = sizes
assert len(ROLE) == 8, f"buffer holds {sorted(ROLE)}"
for role in ("well", "follower", "sink", "switch"):
    assert ROLE[role, "p"] == ROLE[role, "n"], f"the two halves' {role}s differ"
WELL, FOLLOWER, SINK, SWITCH = (ROLE[role, "n"] for role in ("well", "follower", "sink", "switch"))


def active_width(device, ng):
    return ng * (device["l"] + 0.38) + 0.3


# Split each sink into equal parts, the fewest that keep a part within PART_WIDTH
PARTS = next(k for k in range(1, SINK["ng"] + 1)
             if SINK["ng"] % k == 0 and active_width(SINK, SINK["ng"] // k) <= PART_WIDTH)
PART_NG = SINK["ng"] // PARTS
PART_W = SINK["w"] / PARTS
PART = active_width(SINK, PART_NG)
PITCH = PART + PART_GAP
assert PART_NG % 2 == 1, "a part with an odd finger count ends in a drain on its outer side"

# Order the parts p, n, n, p, p, n, ... from the left
# The sequence reads the same from the right with the halves swapped, so each half is the other's mirror image.
# Each half holds one of the two end parts, so the row's ends weigh on both alike and no dummies are drawn.
SEQUENCE = ["pn"[(index + 1) // 2 % 2] for index in range(2 * PARTS)]
assert all(SEQUENCE[k] != SEQUENCE[-1 - k] for k in range(PARTS))
OTHER = {"p": "n", "n": "p"}
RIGHT = SEQUENCE[PARTS:]     # halves of the right side's parts, from the axis out

# Fit the follower into its p-well
WELL_INNER = (WELL["l"] - 2.1, WELL["w"] - 2.1)
FOLLOWER_WIDTH = active_width(FOLLOWER, FOLLOWER["ng"])
FINGER = FOLLOWER["w"] / FOLLOWER["ng"]
assert FOLLOWER_WIDTH + 2 * 0.6 <= WELL_INNER[0], "the follower is wider than its p-well"
assert 3.0 + FINGER + 0.9 <= WELL_INNER[1], "the follower is taller than its p-well"
assert FOLLOWER["ng"] % 2 == 0, "the follower's outer strips are both sources"
print(f"buffer: follower {FOLLOWER['w']:g}/{FOLLOWER['l']:g} um in a {WELL['w']:g} x {WELL['l']:g} um isolbox, "
      f"sink in {PARTS} parts of {PART_W:g}/{SINK['l']:g} um ng={PART_NG}, order {' '.join(SEQUENCE)}")


# Drawing ------------------------------------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("buffer")
SHEET = Sheet(layout, top)
rect, via = SHEET.rect, SHEET.via
PENS = {"p": Pen(SHEET, True), "n": Pen(SHEET, False)}


def stack(pen, bottom, top_layer, x, y, columns, rows):
    pen.place("via_stack", db.DTrans(x, y), b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)


def strip_x(device, k):
    return 0.15 + k * (device["l"] + 0.38)


# The sink row ---------------------------------------------------------------------------------------------------

def sink_part(pen, x, half, own):
    """One sink part with its fingers up from y = 0, gate bar below, sources up to the tie and drains down to the
    half's output track; returns the x of its drop."""
    pen.place("nmos", db.DTrans(x, 0), w=f"{PART_W:g}u", l=f"{SINK['l']:g}u", ng=str(PART_NG))
    pitch, length = SINK["l"] + 0.38, SINK["l"]
    height = PART_W / PART_NG
    # Join the gates below
    pen.rect("GatPoly", x + 0.34, -0.52, x + 0.34 + (PART_NG - 1) * pitch + length, -0.12)
    for k in range(PART_NG):
        centre = x + 0.34 + k * pitch + length / 2
        pen.rect("Cont", centre - 0.08, -0.45, centre + 0.08, -0.29)
    # Run the sources up to the tie
    for k in range(0, PART_NG + 1, 2):
        pen.rect("Metal1", x + strip_x(SINK, k) - 0.08, height - 0.1, x + strip_x(SINK, k) + 0.08, TAP_Y + 0.3)
    # Join the drains and drop them to the track
    rows = int((height + 0.12) / 0.41)
    for k in range(1, PART_NG + 1, 2):
        stack(pen, "Metal1", "Metal2", x + strip_x(SINK, k), height / 2, 1, rows)
    pen.rect("Metal2", x + strip_x(SINK, 1) - 0.1, height / 2 - 0.3, x + strip_x(SINK, PART_NG) + 0.1,
             height / 2 + 0.3)
    drop = x + strip_x(SINK, 2 * round((PART_NG // 2 - 1) / 2) + 1)
    track = NEAR_Y if half == own else FAR_Y
    pen.rect("Metal2", drop - 0.3, track, drop + 0.3, height / 2)
    stack(pen, "Metal2", "Metal3", drop, track, 2, 2)
    return drop


ROW_END = CENTRE_GAP / 2 + PARTS * PITCH - PART_GAP
reach = {}
for side, pen in PENS.items():
    for slot, right_half in enumerate(RIGHT):
        half = right_half if side == "n" else OTHER[right_half]
        drop = sink_part(pen, CENTRE_GAP / 2 + slot * PITCH, half, side)
        reach.setdefault((side, half == side), []).append(drop)

# Tie the substrate and strap the sources
SHEET.place("ptap1", db.DTrans(-ROW_END, TAP_Y), w=f"{2 * ROW_END:g}u", l="0.6u")
rect("Metal2", -ROW_END, TAP_Y + 0.05, ROW_END, TAP_Y + 1.05)
for side, pen in PENS.items():
    for slot in range(PARTS):
        stack(pen, "Metal1", "Metal2", CENTRE_GAP / 2 + slot * PITCH + PART / 2, TAP_Y + 0.3, 12, 1)
rect("Metal1", -ROW_END, -0.5, ROW_END, -0.24)

# Draw the output tracks
# Each side's near track belongs to its own half, the far one to the other half's parts on that side.
for side, pen in PENS.items():
    near_end = max(reach[side, True] + [WELL_X + WELL_INNER[0] / 2]) + 0.5
    pen.rect("Metal3", 1.15, NEAR_Y - TRACK / 2, near_end, NEAR_Y + TRACK / 2)
    pen.rect("Metal3", 1.15, FAR_Y - TRACK / 2, max(reach[side, False]) + 0.5, FAR_Y + TRACK / 2)

# Cross the tracks at the axis
# outn climbs from the left far track to the right near track on Metal3, and outp passes under it on Metal2.
rect("Metal3", -1.15, FAR_Y - TRACK / 2, 0.5, FAR_Y + TRACK / 2)
rect("Metal3", -0.5, FAR_Y - TRACK / 2, 0.5, NEAR_Y + TRACK / 2)
rect("Metal3", -0.5, NEAR_Y - TRACK / 2, 1.15, NEAR_Y + TRACK / 2)
rect("Metal2", -1.85, NEAR_Y - 0.3, 1.85, NEAR_Y + 0.3)
rect("Metal2", 1.25, FAR_Y - 0.3, 1.85, NEAR_Y + 0.3)
stack(SHEET, "Metal2", "Metal3", -1.55, NEAR_Y, 2, 2)
stack(SHEET, "Metal2", "Metal3", 1.55, FAR_Y, 2, 2)


# The followers --------------------------------------------------------------------------------------------------

CENTRE = WELL_X + WELL_INNER[0] / 2     # of the follower, its input and its output drop
TOP_STUB, BOTTOM_STUB = {}, {}
for side, pen in PENS.items():
    pen.place("isolbox", db.DTrans(WELL_X, WELL_Y), w=f"{WELL['w']:g}u", l=f"{WELL['l']:g}u", cont_ring="O")
    x, y = CENTRE - FOLLOWER_WIDTH / 2, WELL_Y + 3.0
    pen.place("nmos", db.DTrans(x, y), w=f"{FOLLOWER['w']:g}u", l=f"{FOLLOWER['l']:g}u", ng=str(FOLLOWER["ng"]))
    pitch, length = FOLLOWER["l"] + 0.38, FOLLOWER["l"]
    top_y = y + FINGER
    # Join the gates above
    pen.rect("GatPoly", x + 0.34, top_y + 0.12, x + 0.34 + (FOLLOWER["ng"] - 1) * pitch + length, top_y + 0.52)
    for k in range(FOLLOWER["ng"]):
        centre = x + 0.34 + k * pitch + length / 2
        pen.rect("Cont", centre - 0.08, top_y + 0.29, centre + 0.08, top_y + 0.45)
    pen.rect("Metal1", x + 0.34, top_y + 0.24, x + 0.34 + (FOLLOWER["ng"] - 1) * pitch + length, top_y + 0.5)
    via("Metal1", "Metal4", *pen.point(CENTRE, top_y + 0.37))
    TOP_STUB[side] = (CENTRE, top_y + 0.37)
    # Tie the body to the sources under the fingers
    pen.place("ptap1", db.DTrans(x, y - 1.1), w=f"{FOLLOWER_WIDTH:g}u", l="0.6u")
    for k in range(0, FOLLOWER["ng"] + 1, 2):
        pen.rect("Metal1", x + strip_x(FOLLOWER, k) - 0.08, y - 0.6, x + strip_x(FOLLOWER, k) + 0.08, y + 0.1)
    pen.rect("Metal1", x, WELL_Y + 0.6, x + FOLLOWER_WIDTH, y - 0.55)
    stack(pen, "Metal1", "Metal4", CENTRE, WELL_Y + 1.2, 4, 2)
    pen.rect("Metal4", CENTRE - 1.0, NEAR_Y - 0.3, CENTRE + 1.0, WELL_Y + 1.5)
    stack(pen, "Metal3", "Metal4", CENTRE, NEAR_Y, 4, 2)
    BOTTOM_STUB[side] = CENTRE
    # Take the drains and the isolation ring to vdd
    rows = int((FINGER + 0.12) / 0.41)
    for k in range(1, FOLLOWER["ng"], 2):
        stack(pen, "Metal1", "Metal2", x + strip_x(FOLLOWER, k), y + FINGER / 2, 1, rows)
    pen.rect("Metal2", 0.0, y + FINGER / 2 - 0.5, x + strip_x(FOLLOWER, FOLLOWER["ng"] - 1) + 0.1,
             y + FINGER / 2 + 0.5)
    stack(pen, "Metal1", "Metal2", WELL_X - 0.54, y + FINGER / 2, 1, 3)
VDD_Y = WELL_Y + 3.0 + FINGER / 2
stack(SHEET, "Metal2", "Metal4", 0.0, VDD_Y, 3, 3)


# The power-down switches ----------------------------------------------------------------------------------------

for side, pen in PENS.items():
    nets = {"d": OUTPUT[side], "g": PD, "s": VSS, "b": VSS}
    pins, _ = mos(pen, "nmos", SWITCH["w"], SWITCH["l"], SWITCH["ng"], SWITCH_X, SWITCH_TOP, nets)
    pin = {net_key: (x, y) for net_key, (_, x, y, _) in zip("dgsb", pins)}
    # Reach the output stub from the drain
    drain_y = pin["d"][1]
    pen.rect("Metal2", SWITCH_X + 1.0, drain_y - 0.2, CENTRE + 0.3, drain_y + 0.2)
    via("Metal2", "Metal4", *pen.point(CENTRE, drain_y))
    # Take the source and the tie up to the vss line
    via("Metal1", "Metal3", *pin["s"])
    via("Metal1", "Metal3", *pin["b"])
    tie_x = pen.point(SWITCH_X - 2.1, 0)[0]
    rect("Metal3", tie_x - 0.15, pin["b"][1], tie_x + 0.15, VSS_LINE[1])
    # Take the gate down to the pd line
    via("Metal1", "Metal2", *pin["g"])
    rect("Metal2", pin["g"][0] - 0.15, PD_Y, pin["g"][0] + 0.15, pin["g"][1])
    gate_x = abs(pin["g"][0])
rect("Metal3", -SWITCH_X + 0.45, VSS_LINE[0], SWITCH_X - 0.45, VSS_LINE[1])
rect("Metal2", -gate_x - 0.15, PD_Y - 0.15, gate_x + 0.15, PD_Y + 0.15)


# Pins -----------------------------------------------------------------------------------------------------------

# Find the edges from everything but the stubs
box = top.dbbox()
TOP_EDGE, BOTTOM_EDGE = box.top + 0.5, box.bottom - 0.5


def stub(net, x, y_from, y_to):
    width = WIDE.get(net, 0.5)
    rect("Metal4", x - width / 2, min(y_from, y_to), x + width / 2, max(y_from, y_to))
    SHEET.label(net, "Metal4", x, y_to)


for side, pen in PENS.items():
    x, y = pen.point(*TOP_STUB[side])
    stub(INPUT[side], x, y, TOP_EDGE)
    x = pen.point(BOTTOM_STUB[side], 0)[0]
    stub(OUTPUT[side], x, NEAR_Y, BOTTOM_EDGE)
stub(VDD, STUBS["vdd"], VDD_Y, BOTTOM_EDGE)
via("Metal2", "Metal4", STUBS["vss"], TAP_Y + 0.55)
stack(SHEET, "Metal3", "Metal4", STUBS["vss"], sum(VSS_LINE) / 2, 3, 1)
stub(VSS, STUBS["vss"], TAP_Y + 0.55, BOTTOM_EDGE)
via("Metal1", "Metal4", STUBS["vbn"], -0.37)
stub(VBN, STUBS["vbn"], -0.37, BOTTOM_EDGE)
via("Metal2", "Metal4", STUBS["pd"], PD_Y)
stub(PD, STUBS["pd"], PD_Y, BOTTOM_EDGE)

Path("build/gds").mkdir(parents=True, exist_ok=True)
layout.write("build/gds/buffer.gds")
box = top.dbbox()
print(f"buffer: wrote build/gds/buffer.gds, {box.width():.1f} x {box.height():.1f} um")
