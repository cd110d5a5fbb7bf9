"""Etaq channel layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, "layout")
from draw import LABELS, LAYERS, METALS, Sheet, read_subckt  # noqa: E402

SPINE_GAP = 4.0      # from the blocks to the first spine column
GAP_MARGIN = 3.0     # from a block's edge to the first track of a gap
SPACE = 1.0          # between two wires of a layer
WIDE = {"vdd": 2.0, "vss": 2.0}
THIN = 0.5
EDGE_NEAR = 1.0      # a label this close to the block's box lies on that edge
TEXT = {layer: metal for metal, layer in LABELS.items()}


# Read the circuit -----------------------------------------------------------------------------------------------

PORTS, INSTANCES = read_subckt("spice/etaq.spice", "etaq")
BLOCKS = {}
for name, nodes, model, _ in INSTANCES:
    if model == "cparasitic":
        continue
    ports, _ = read_subckt(f"spice/{model}.spice", model)
    assert len(ports) == len(nodes), f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {model}"
    BLOCKS[model] = dict(zip(ports, nodes))
print(f"etaq: {', '.join(BLOCKS)} from spice/etaq.spice")

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("etaq")
SHEET = Sheet(layout, top)
rect, via = SHEET.rect, SHEET.via


def width(net):
    return WIDE.get(net, THIN)


# Read the blocks' pins ------------------------------------------------------------------------------------------

def pins_of(model, cell):
    """{port: (edge, x, y, metal, width)} of a block's labelled ports, in the block's own frame."""
    box, found = cell.dbbox(), {}
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        metal = TEXT.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            name, point = shape.text_string, db.DPoint(shape.dtext.x, shape.dtext.y)
            sides = {"left": point.x - box.left, "right": box.right - point.x, "top": box.top - point.y,
                     "bottom": point.y - box.bottom}
            edge = min(sides, key=sides.get)
            assert sides[edge] < EDGE_NEAR, f"{model}'s port {name} is labelled {sides[edge]:.1f} um inside its edge"
            probe = db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01)
            boxes, shapes = [], cell.begin_shapes_rec_touching(cell.layout().layer(*LAYERS[metal]), probe)
            while not shapes.at_end():
                boxes.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
                shapes.next()
            assert boxes, f"{model}'s label {name} lies on no {metal}"
            along = min(item.height() if edge in ("left", "right") else item.width() for item in boxes)
            assert name not in found, f"{model} labels {name} twice"
            found[name] = (edge, point.x, point.y, metal, along)
    return found


CELLS, PINS = {}, {}
for model in BLOCKS:
    source = db.Layout()
    source.read(f"build/gds/{model}.gds")
    block = source.top_cell()
    PINS[model] = pins_of(model, block)
    missing = set(BLOCKS[model]) - set(PINS[model])
    assert not missing, f"{model} labels no pin for {', '.join(sorted(missing))}"
    copy = layout.create_cell(model)
    copy.copy_tree(block)
    # Drop the block's labels, so that the flat channel holds only its own port names
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in TEXT:
            copy.shapes(index).clear()
    CELLS[model] = copy
    box = block.dbbox()
    print(f"etaq: {model} {box.width():.1f} x {box.height():.1f} um, pins on " +
          ", ".join(f"{edge} {sum(pin[0] == edge for pin in PINS[model].values())}"
                    for edge in ("top", "bottom", "left", "right")))


# Plan the routes ------------------------------------------------------------------------------------------------
# Rows from the top down: biquad_n, biquad_p, then the buffer beside bias, so that the signal flows downwards.
# Gap k lies above row k, and the last gap below the last row. Every pin on a top or bottom edge joins its net's
# track in the gap that it faces; every pin on a side edge joins its net's column in the spine on that side.

ROWS = [["biquad_n"], ["biquad_p"], ["buffer", "bias"]]
assert sorted(sum(ROWS, [])) == sorted(BLOCKS), "every block of the channel has a row"
ROW_OF = {model: index for index, row in enumerate(ROWS) for model in row}
LAST_GAP = len(ROWS)

NETS = {}    # net: [(model, port)]
for model, ports in BLOCKS.items():
    for port, net in ports.items():
        NETS.setdefault(net, []).append((model, port))


def gap_of(model, port):
    edge = PINS[model][port][0]
    return {"top": ROW_OF[model], "bottom": ROW_OF[model] + 1}.get(edge)


def side_of(model, port):
    return {"left": "L", "right": "R"}.get(PINS[model][port][0])


# Sort each net: a track in one gap, a column in a spine with tracks, or a drop to the channel's bottom edge
DROPS, SPINE, GAPS = set(), {}, {}
for net, pins in NETS.items():
    gaps = {gap_of(*pin) for pin in pins} - {None}
    sides = {side_of(*pin) for pin in pins} - {None}
    if net in PORTS and not sides and gaps == {LAST_GAP} and len(pins) == 1:
        DROPS.add(net)
        continue
    if net in PORTS or sides or len(gaps) > 1:
        SPINE[net] = "R" if sides == {"R"} else "L"
    for gap in gaps:
        GAPS.setdefault(gap, []).append(net)
missing = set(PORTS) - set(NETS)
assert not missing, f"no block has a pin on {', '.join(sorted(missing))}"

# Order each gap's tracks: nets reached only from above at the top, only from below at the bottom
ORDER = {}
for gap, nets in GAPS.items():
    def facing(net):
        sides = {"above" if gap_of(*pin) == gap and ROW_OF[pin[0]] < gap else "below"
                 for pin in NETS[net] if gap_of(*pin) == gap}
        return (sides != {"above"}) + (sides == {"below"})
    ORDER[gap] = sorted(nets, key=lambda net: (facing(net), net))


def gap_height(gap):
    nets = ORDER.get(gap, [])
    return 2 * GAP_MARGIN + sum(width(net) + SPACE for net in nets) if nets else GAP_MARGIN


# Place the blocks -----------------------------------------------------------------------------------------------

ORIGIN, ROW_TOP, ROW_BOTTOM = {}, {}, {}
y = -gap_height(0)
for index, row in enumerate(ROWS):
    boxes = [CELLS[model].dbbox() for model in row]
    total = sum(box.width() for box in boxes) + SPINE_GAP * (len(row) - 1)
    x = -total / 2
    for model, box in zip(row, boxes):
        ORIGIN[model] = (x - box.left, y - box.top)
        top.insert(db.DCellInstArray(CELLS[model].cell_index(), db.DTrans(*ORIGIN[model])))
        x += box.width() + SPINE_GAP
    ROW_TOP[index] = y
    ROW_BOTTOM[index] = y - max(box.height() for box in boxes)
    y = ROW_BOTTOM[index] - gap_height(index + 1)
CHANNEL_TOP, CHANNEL_BOTTOM = 0.0, y


def pin(model, port):
    """A pin in the channel's frame: edge, x, y, metal, width."""
    edge, x, y, metal, along = PINS[model][port]
    return edge, x + ORIGIN[model][0], y + ORIGIN[model][1], metal, along


# Tracks in the gaps, from the upper edge down
TRACK_Y = {}
for gap, nets in ORDER.items():
    y = (ROW_BOTTOM[gap - 1] if gap > 0 else CHANNEL_TOP) - GAP_MARGIN
    for net in nets:
        TRACK_Y[gap, net] = y - width(net) / 2
        y -= width(net) + SPACE

# Columns in the spines, from the blocks outwards
left = min(ORIGIN[model][0] + CELLS[model].dbbox().left for model in BLOCKS)
right = max(ORIGIN[model][0] + CELLS[model].dbbox().right for model in BLOCKS)
COLUMN_X, reach = {}, {"L": left - SPINE_GAP, "R": right + SPINE_GAP}
for net in sorted(SPINE, key=lambda net: (net not in WIDE, net)):
    side = SPINE[net]
    step = width(net) / 2
    COLUMN_X[net] = reach[side] - step if side == "L" else reach[side] + step
    reach[side] += -(width(net) + SPACE) if side == "L" else width(net) + SPACE
print(f"etaq: {len(TRACK_Y)} tracks in {len(ORDER)} gaps, {sum(side == 'L' for side in SPINE.values())} columns on "
      f"the left and {sum(side == 'R' for side in SPINE.values())} on the right, {len(DROPS)} drops")


# Draw the routes ------------------------------------------------------------------------------------------------

def bar(layer, x1, y1, x2, y2, thickness):
    """A straight wire of a thickness from one point to another, along x or along y."""
    half = thickness / 2
    if abs(y1 - y2) < 1e-6:
        rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        assert abs(x1 - x2) < 1e-6, "wires run along x or along y"
        rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def joint(lower, upper, x, y, thickness):
    """A via stack, with as many cuts across as the wire's thickness holds."""
    lower, upper = sorted((lower, upper), key=METALS.index)
    if lower == upper:
        return
    cuts = max(1, int(thickness / 0.6))
    SHEET.place("via_stack", db.DTrans(x, y), b_layer=lower, t_layer=upper, vn_columns=cuts, vn_rows=cuts)


VERTICAL_STUBS = []   # (gap, net, x, width, y1, y2) for the crossing check
for net, pins in NETS.items():
    thickness = width(net)
    column_ys, track_xs, named = [], {}, None
    for model, port in pins:
        edge, x, y, metal, along = pin(model, port)
        if net in DROPS:
            bar(metal, x, y, x, CHANNEL_BOTTOM + along / 2, along)
            SHEET.label(net, metal, x, CHANNEL_BOTTOM + 0.3)
        elif edge in ("top", "bottom"):
            gap = gap_of(model, port)
            end = TRACK_Y[gap, net]
            assert metal != "Metal3", f"{model}'s {port} runs on Metal3, which the gap's tracks take"
            bar(metal, x, y, x, end, along)
            joint(metal, "Metal3", x, end, min(along, thickness))
            track_xs.setdefault(gap, []).append(x)
            VERTICAL_STUBS.append((gap, net, x, along, min(y, end), max(y, end)))
        else:
            assert metal != "Metal4", f"{model}'s {port} runs on Metal4, which the spine's columns take"
            bar(metal, x, y, COLUMN_X[net], y, along)
            joint(metal, "Metal4", COLUMN_X[net], y, min(along, thickness))
            column_ys.append(y)
    for gap, xs in track_xs.items():
        if net in SPINE:
            xs.append(COLUMN_X[net])
            joint("Metal3", "Metal4", COLUMN_X[net], TRACK_Y[gap, net], thickness)
            column_ys.append(TRACK_Y[gap, net])
        bar("Metal3", min(xs), TRACK_Y[gap, net], max(xs), TRACK_Y[gap, net], thickness)
        named = named or ("Metal3", min(xs), TRACK_Y[gap, net])
    if net in SPINE:
        if net in PORTS:
            column_ys.append(CHANNEL_TOP - thickness / 2)
            SHEET.label(net, "Metal4", COLUMN_X[net], CHANNEL_TOP - 0.3)
        bar("Metal4", COLUMN_X[net], min(column_ys), COLUMN_X[net], max(column_ys), thickness)
        named = named or ("Metal4", COLUMN_X[net], min(column_ys))
    # Name the inner nets too, so that the flat extraction keeps the schematic's names
    if net not in PORTS:
        assert named, f"{net} has no track or column to carry its name"
        SHEET.label(net, *named)

# Check the stubs in each gap
for one in VERTICAL_STUBS:
    for other in VERTICAL_STUBS:
        if one[0] == other[0] and one[1] < other[1] and abs(one[2] - other[2]) < (one[3] + other[3]) / 2 + SPACE:
            assert one[5] < other[4] - SPACE or other[5] < one[4] - SPACE, \
                f"the stubs of {one[1]} and {other[1]} meet in gap {one[0]} at x = {one[2]:.2f}"

Path("build/gds").mkdir(parents=True, exist_ok=True)
layout.write("build/gds/etaq.gds")
box = top.dbbox()
print(f"etaq: wrote build/gds/etaq.gds, {box.width():.1f} x {box.height():.1f} um")

# Write the flat channel's LVS netlist: spice/etaq.spice less its estimated wire loads, which the drawing replaces
Path("build/lvs").mkdir(parents=True, exist_ok=True)
lines = ["* Generated by layout/etaq.py from spice/etaq.spice, less its estimated wire loads"]
lines += [line for line in Path("spice/etaq.spice").read_text().splitlines() if "cparasitic" not in line.lower().split()]
Path("build/lvs/etaq.spice").write_text("\n".join(lines) + "\n")
print("etaq: wrote build/lvs/etaq.spice")
