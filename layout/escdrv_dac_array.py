#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# escdrv_dac_array.py : common-centroid layout of the DAC unit array
# ---------------------------------------------------------------------------
"""Draw circuits/escdrv_dac_array.sp as GDS.

Run from the project root: python3 layout/escdrv_dac_array.py [GDS]
"""

import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

SCHEMATIC = Path("circuits/escdrv_dac_array.sp")
OUTPUT = Path("build/layout/escdrv_dac_array.gds")

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "met1_label": (68, 5), "met3_label": (70, 5),
}

# ---------------------------------------------------------------------------
# Pitches (um)
# ---------------------------------------------------------------------------
SD = 0.29            # source and drain strip, as ad = 0.29 w in the schematic
GAP = 0.85           # diff to diff along a row; the pitch is w + GAP
TAP_GAP = 1.40       # the same with a substrate tap strip beside every unit
BAND = 0.95          # diff to diff across a tap strip
TRACK = 0.34         # met2 track pitch over a row
SPINE = 0.70         # met3 spine pitch at the array edge
RAIL_SPINE = 4.0     # width of the supply spines on met1

# ---------------------------------------------------------------------------
# Arrays
# ---------------------------------------------------------------------------
# Every drain net has one met2 track over each row, and the gate net sits
# in the middle of them, level with the gate contacts.
SIDE_NETS = ["F0", "F1", "F2", "F3", "F4", "F5", "F6", "E0", "E1", "E2", "E3"]
PMOS_TRACKS = ["A" + net for net in SIDE_NETS] + ["AREF", "VGP"] + ["B" + net for net in SIDE_NETS]
NMOS_TRACKS = ["PFIX", "P0", "VGN", "P1", "P2"]

# Prescaler, 4 x 3 units, point-symmetric; "-" is a dummy.
NMOS_TABLE = """
P2   P1   VGN  P2
-    PFIX P0   -
P2   VGN  P1   P2
"""

PMOS_COLUMNS, PMOS_ROWS = 47, 11

# gate, source and body of each model's units, and the devices in series in
# one unit (one diffusion strip under that many gates)
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
TERMINALS = {NFET: ("VGN", "VSS", "VSS"), PFET: ("VGP", "VDD", "VDD")}
STACK = {NFET: 2, PFET: 1}
GATE_GAP = 0.42      # diff between the gates of a stacked unit, contacted only in dummies,
                     # as GATE_GAP in scripts/gen_dac_array.py gives its junctions


def read_schematic(path):
    """{model: {drain net: units}} and {model: (w, l)} of each device in a unit.

    A unit is a chain of STACK[model] devices from its drain net down to the
    supply, all on the gate and body that TERMINALS gives.
    """
    sizes, devices = {}, []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        values = dict(re.findall(r"\b(w|l)=([\d.]+)", line))
        if len(words) < 6 or set(values) != {"w", "l"}:
            raise SystemExit(f"{path}: unread device line: {line}")
        drain, gate, source, body, model = words[1:6]
        size = (float(values["w"]), float(values["l"]))
        if sizes.setdefault(model, size) != size or model not in TERMINALS or \
                TERMINALS[model][0::2] != (gate, body):
            raise SystemExit(f"{path}: this layout can't draw {words[0]}")
        devices.append((words[0], drain, source, model))
    above = {source: drain for _, drain, source, model in devices if source != TERMINALS[model][1]}
    if len(above) != sum(source != TERMINALS[model][1] for _, _, source, model in devices):
        raise SystemExit(f"{path}: two devices share an inner stack node")
    counts = defaultdict(Counter)
    for name, drain, source, model in devices:
        if source != TERMINALS[model][1]:
            continue
        depth, net = 1, drain
        while net in above:
            depth, net = depth + 1, above[net]
        if depth != STACK[model]:
            raise SystemExit(f"{path}: {name} is in a stack of {depth}, not {STACK[model]}")
        counts[model][net] += 1
    return counts, sizes


def pmos_table(counts):
    """A 47 x 11 table in which every group but F0 is in point-symmetric pairs."""
    columns, rows = PMOS_COLUMNS, PMOS_ROWS
    center = (columns // 2, rows // 2)

    def image(cell):
        return columns - 1 - cell[0], rows - 1 - cell[1]

    table = {center: None, (0, 0): None, image((0, 0)): None}
    cx, cy = center
    for cell, net in [((cx, cy - 1), "AREF"), ((cx - 2, cy), "AREF"), ((cx - 1, cy), "AF0")]:
        table[cell] = net
        table[image(cell)] = "BF0" if net == "AF0" else net

    # Each group's pairs are spread evenly along a serpentine through one half.
    half = []
    for y in range(cy + 1):
        xs = range(columns) if y % 2 == 0 else range(columns - 1, -1, -1)
        half += [(x, y) for x in xs if (x, y) not in table and (y < cy or x < cx)]
    entries = []
    for order, net in enumerate(PMOS_TRACKS):
        if net in ("VGP", "AREF", "AF0", "BF0"):
            continue
        pairs, phase = counts[net] // 2, 0.25 if net[0] == "A" else 0.75
        entries += [((k + phase) / pairs, order, net) for k in range(pairs)]
    if len(entries) != len(half):
        raise SystemExit(f"{len(entries)} pairs of units for {len(half)} places")
    for cell, (_, _, net) in zip(half, sorted(entries)):
        table[cell] = table[image(cell)] = net
    return [[table[(x, y)] for x in range(columns)] for y in range(rows)]


def nmos_table():
    lines = [line.split() for line in NMOS_TABLE.strip().splitlines()]
    return [[None if word == "-" else word for word in line] for line in reversed(lines)]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, name, x1, y1, x2, y2):
        layer = self.layout.layer(*LAYER[name])
        self.cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        self.box(name, x, y, x + size, y + size)

    def label(self, name, text, x, y):
        layer = self.layout.layer(*LAYER[name])
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def unit_height(l, stack):
    return stack * l + (stack - 1) * GATE_GAP + 2 * SD


def draw_unit(layout, name, w, l, stack, implant, gate_y, dummy=False):
    """One unit: diff, stack gates joined by poly beside the channel with a
    side contact, S and D strips on met1. A dummy's inner strips are
    contacted too, so that none of its nodes floats."""
    unit = Drawing(layout, layout.create_cell(name))
    h = unit_height(l, stack)
    unit.box("diff", 0, 0, w, h)
    for k in range(stack):
        bottom = SD + k * (l + GATE_GAP)
        unit.box("poly", -0.13, bottom, w + 0.49, bottom + l)
    unit.box("poly", w + 0.14, SD, w + 0.49, h - SD)
    unit.box(implant, -0.125, -0.135, w + 0.125, h + 0.135)

    # source and drain contacts
    count = int((w - 0.08 + 0.17) / 0.34)
    first = round((w - (2 * count - 1) * 0.17) / 2, 3)
    xs = [first + 0.34 * k for k in range(count)]
    inner = [SD + k * (l + GATE_GAP) - (GATE_GAP + 0.17) / 2 for k in range(1, stack)] if dummy else []
    for bottom in (0.06, h - 0.23, *inner):
        for x in xs:
            unit.square("licon", x, bottom, 0.17)
        unit.box("li", xs[0] - 0.08, bottom, xs[-1] + 0.25, bottom + 0.17)
        for x in xs[::2]:
            unit.square("mcon", x, bottom, 0.17)
        unit.box("met1", xs[0] - 0.06, bottom - 0.03, xs[-1] + 0.23, bottom + 0.2)

    # gate contact beside the channel; licon.9 keeps it 0.11 clear of the implant
    unit.box("licon", w + 0.24, gate_y - 0.085, w + 0.41, gate_y + 0.085)
    unit.box("npc", w + 0.14, gate_y - 0.185, w + 0.51, gate_y + 0.185)
    unit.box("li", w + 0.24, gate_y - 0.165, w + 0.41, gate_y + 0.165)
    unit.box("mcon", w + 0.24, gate_y - 0.085, w + 0.41, gate_y + 0.085)
    unit.box("met1", w + 0.195, gate_y - 0.16, w + 0.455, gate_y + 0.16)
    return unit.cell


def via1(top, x, y):
    """via1 centred at (x, y), met1 and met2 pads long in x."""
    top.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    top.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    top.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def draw_array(layout, top, spec, table, x0, y0):
    """Rows of units between tap strips: returns each group's gate centres and the right edge."""
    w, l = spec["size"]
    h = unit_height(l, spec["stack"])
    pitch = h + BAND
    tracks = spec["tracks"]
    gate_index = tracks.index(spec["gate"])
    base = max(0.55, h / 2 - gate_index * TRACK)
    track_y = [base + TRACK * k for k in range(len(tracks))]
    unit = draw_unit(layout, spec["name"] + "_unit", w, l, spec["stack"], spec["implant"], track_y[gate_index])
    dummy = draw_unit(layout, spec["name"] + "_dummy", w, l, spec["stack"], spec["implant"], track_y[gate_index],
                      dummy=True) if spec["stack"] > 1 else unit

    # table with a ring of dummies
    table = [[None] * (len(table[0]) + 2)] + [[None, *row, None] for row in table] + [[None] * (len(table[0]) + 2)]
    columns, rows = len(table[0]), len(table)
    gap = TAP_GAP if spec["column_taps"] else GAP
    column = w + gap
    width = columns * column - gap
    spines_x = x0 + width + 1.0
    rail_left, rail_right = x0 - 1.5 - RAIL_SPINE, spines_x + SPINE * len(tracks) + 0.5

    centres, vias, levels = defaultdict(list), defaultdict(list), defaultdict(list)
    for r in range(rows + 1):
        yb = y0 + r * pitch

        # tap strip and supply rail below each row, and one above the last
        top.box("tap", x0 - 0.4, yb + 0.27, x0 + width + 0.6, yb + 0.68)
        top.box(spec["tap_implant"], x0 - 0.53, yb + 0.135, x0 + width + 0.73, yb + 0.815)
        x = x0 - 0.28
        while x + 0.17 <= x0 + width + 0.48:
            top.square("licon", x, yb + 0.39, 0.17)
            top.square("mcon", x, yb + 0.39, 0.17)
            last, x = x, x + 0.57
        top.box("li", x0 - 0.36, yb + 0.39, last + 0.25, yb + 0.56)
        top.box("met1", rail_left, yb + 0.36, rail_right, yb + (1.21 if r < rows else 0.59))
        if r == rows:
            break

        for c in range(columns):
            net = table[r][c]
            xu, yu = x0 + c * column, yb + BAND
            cell = dummy if net is None else unit
            top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(xu, yu))))
            gy = yu + track_y[gate_index]
            if net is None:
                # dummy: drain, source and gate on the supply rail
                top.box("met1", xu + w / 2 - 0.16, yu + 0.03, xu + w / 2 + 0.16, yu + h - 0.03)
                top.box("met1", xu + w / 2, gy - 0.16, xu + w + 0.3, gy + 0.16)
                continue
            centres[net].append((xu + w / 2, yu + h / 2))
            ty = yu + track_y[tracks.index(net)]
            top.box("met1", xu + w / 2 - 0.16, ty - 0.13, xu + w / 2 + 0.16, yu + h - 0.03)
            via1(top, xu + w / 2, ty)
            vias[r, net].append(xu + w / 2)
            via1(top, xu + w + 0.325, gy)
            vias[r, spec["gate"]].append(xu + w + 0.325)

        # tracks end on their own spine; via2 sits low where the track below has ended
        for k, net in enumerate(tracks):
            if (r, net) not in vias:
                continue
            ty, sx = yb + BAND + track_y[k], spines_x + SPINE * k
            top.box("met2", min(vias[r, net]) - 0.16, ty - 0.07, sx + 0.385, ty + 0.07)
            top.box("met2", sx + 0.015, ty - 0.21, sx + 0.385, ty + 0.07)
            top.box("via2", sx + 0.1, ty - 0.17, sx + 0.3, ty + 0.03)
            levels[net].append(ty)

    # A unit taller than the latch-up rule allows (every n-diff within 15 um
    # of a substrate tap) gets a tap strip between each pair of columns,
    # joined to the strips between the rows and contacted beside each unit.
    if spec["column_taps"]:
        top_tap = y0 + rows * pitch + 0.68
        for c in range(columns - 1):
            tx = x0 + c * column + w + 0.70
            top.box("tap", tx, y0 + 0.27, tx + 0.41, top_tap)
            top.box(spec["tap_implant"], tx - 0.125, y0 + 0.135, tx + 0.535, top_tap + 0.135)
            for r in range(rows):
                y, end = y0 + r * pitch + BAND + 0.3, y0 + (r + 1) * pitch - 0.3
                while y + 0.17 <= end:
                    top.square("licon", tx + 0.12, y, 0.17)
                    y += 0.57
            top.box("li", tx + 0.04, y0 + 0.39, tx + 0.37, top_tap - 0.12)

    for k, net in enumerate(tracks):
        sx = spines_x + SPINE * k
        low, high = min(levels[net]) - 0.235, max(levels[net]) + 0.095
        high = max(high, low + 0.8)
        top.box("met3", sx, low, sx + 0.4, high)
        top.label("met3_label", net, sx + 0.2, (low + high) / 2)

    # supply spines, and the wells and Vt implant
    height = rows * pitch + 0.95
    for left in (rail_left, rail_right - RAIL_SPINE):
        top.box("met1", left, y0 + 0.36, left + RAIL_SPINE, y0 + height - 0.36)
    top.label("met1_label", spec["supply"], rail_left + RAIL_SPINE / 2, y0 + height / 2)
    if spec["well"]:
        top.box("nwell", x0 - 1.0, y0 - 0.2, x0 + width + 1.2, y0 + height + 0.2)
        top.box("lvtn", x0 - 0.6, y0 + 0.9, x0 + width + 0.9, y0 + height - 0.9)
    return centres, rail_right


def centroid_errors(centres):
    """{group: (dx, dy)} of each group's centroid from that of all units together."""
    everything = [point for points in centres.values() for point in points]
    cx = sum(x for x, _ in everything) / len(everything)
    cy = sum(y for _, y in everything) / len(everything)
    return {net: (sum(x for x, _ in points) / len(points) - cx, sum(y for _, y in points) / len(points) - cy)
            for net, points in centres.items()}


def report(title, centres, order):
    errors = centroid_errors(centres)
    print(f"{title}: {sum(map(len, centres.values()))} units, centroid error of each group")
    for net in (net for net in order if net in centres):
        (dx, dy), count = errors[net], len(centres[net])
        print(f"  {net:<5} {count:>3} unit{'s' * (count > 1):<1}  {(dx * dx + dy * dy) ** 0.5:6.3f} um  ({dx:+.3f}, {dy:+.3f})")


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else OUTPUT
    counts, sizes = read_schematic(SCHEMATIC)
    if set(counts) != set(TERMINALS):
        raise SystemExit(f"{SCHEMATIC} holds {sorted(counts)}, not both {sorted(TERMINALS)}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, layout.create_cell("escdrv_dac_array"))

    nmos = {"name": "nmos", "size": sizes[NFET], "stack": STACK[NFET], "column_taps": True, "tracks": NMOS_TRACKS, "gate": "VGN", "supply": "VSS",
            "implant": "nsdm", "tap_implant": "psdm", "well": False}
    pmos = {"name": "pmos", "size": sizes[PFET], "stack": STACK[PFET], "column_taps": False, "tracks": PMOS_TRACKS, "gate": "VGP", "supply": "VDD",
            "implant": "psdm", "tap_implant": "nsdm", "well": True}
    tables = {NFET: nmos_table(), PFET: pmos_table(counts[PFET])}
    for model, table in tables.items():
        drawn = Counter(net for row in table for net in row if net)
        if drawn != counts[model]:
            raise SystemExit(f"the {model} table differs from {SCHEMATIC}: {drawn - counts[model]} {counts[model] - drawn}")

    edge = 1.5 + RAIL_SPINE
    nmos_centres, nmos_right = draw_array(layout, top, nmos, tables[NFET], edge, 0.0)
    pmos_centres, _ = draw_array(layout, top, pmos, tables[PFET], nmos_right + 1.5 + edge, 0.0)
    report("prescaler", nmos_centres, NMOS_TRACKS)
    report("array", pmos_centres, PMOS_TRACKS)

    box = top.cell.dbbox()
    print(f"area {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
