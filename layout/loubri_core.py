import os
import sys

import klayout.db as db

# UNIT TABLE
# one line a group, counts as in cells/loubri_core.sp; family groups are interleaved unit by unit

# MOS units, pfet_01v8_lvt W=0.5 L=8: group, drain, gate, source, units, family, units a stack
# a stack is units in series from drain to source, its inner nodes strapped in the column
MOS = [
    ("MA", "A", "GATE", "SA", 48, "mirror", 1),
    ("MB", "B", "GATE", "SB", 48, "mirror", 1),
    ("MO", "VREF", "GATE", "SO", 48, "mirror", 1),
    ("MU", "E1", "GATE", "SD", 56, "dac", 1),
    ("MD5", "DK5", "GATE", "SD", 24, "dac", 1),
    ("MD4", "DK4", "GATE", "SD", 12, "dac", 1),
    ("MD3", "DK3", "GATE", "SD", 6, "dac", 1),
    ("MD2", "DK2", "GATE", "SD", 3, "dac", 1),
    ("MD1", "DK1", "GATE", "SD", 6, "dac", 2),
    ("MD0", "DK0", "GATE", "SD", 12, "dac", 4),
    ("MBIAS", "IB", "GATE", "SBIAS", 10, "bias", 1),
    ("MBUF", "IBUF", "GATE", "SBUF", 10, "bias", 1),
]

# res_high_po units w=1 l=30: group, from, to, units, branches in parallel at the far end
# (units in series each), family
RES = [
    ("R0A", "A", "VSS", 30, (1,), "r0"),
    ("R0B", "B", "VSS", 30, (1,), "r0"),
    ("RO", "VREF", "VSS", 21, (1,), "rout"),
    ("RP", "B", "EQB", 10, (1, 1, 1, 1), "rp"),
    ("RDA", "A", "E1", 4, (1,), "rd"),
    ("RDB", "B", "E1", 4, (1,), "rd"),
    ("RSA", "VDD", "SA", 10, (1,), "rs"),
    ("RSB", "VDD", "SB", 10, (1,), "rs"),
    ("RSO", "VDD", "SO", 10, (1,), "rs"),
    ("RS", "VDD", "SBIAS", 48, (1,), "rbias"),
    ("RSBUF", "VDD", "SBUF", 48, (1,), "rbias"),
    ("RSD", "VDD", "SD", 7, (2, 1), "rdac"),
]

# pnp_05v5_W3p40L3p40 units: group, emitter, units
PNP = [
    ("Q2", "A", 1),
    ("QB", "EQB", 24),
    ("Q1", "E1", 4),
]

PORTS = "VDD VSS GATE A B EQB E1 VREF IB IBUF DK0 DK1 DK2 DK3 DK4 DK5".split()

# TRUNKS
# mirror and DAC currents reach the emitters on their own trunks; the op-amp inputs are
# taken at Q2's emitter and at RP's first head, and the Rd ends see E1 at Q1's emitters
MOS_TRUNK = {"A": "Af", "B": "Bf", "E1": "E1f"}
RES_TRUNK = {"A": "Af", "B": "Bf"}
RES_SENSE = {"RP": "B"}
PNP_TRACKS = {"A": [["Af"], ["A"]], "E1": [["E1", "E1f"]]}
TRUNK_W = {"VSS": 3000, "EQB": 3000, "Af": 2000, "Bf": 2000, "E1": 2000}  # the rest 1 um
TRACK_W = {"VSS": 1200, "EQB": 1200, "E1": 1200, "Af": 1200, "Bf": 1200}  # emitter and ground lines, doubled in met3
# left to right, the arrays beyond: the op-amp inputs apart, VREF between emitter lines
TRUNK_NEAR = ["B", "Bf", "E1f", "E1", "A", "Af", "VREF", "EQB", "VSS"]
# the trim cell returns the steered DAC current through E1: its port sits on the DAC trunk
PORT_TRUNK = {"E1": "E1f"}
MOS_CENTRE = "mirror"
EMITTER_ENDS = ["E1", "EQB"]

MOS_COLUMNS = 4
MOS_TAP_EVERY = 10  # n-tap row every ten units: latch-up
RES_ROWS = 4
PNP_SIDE = 7

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "loubri_core.gds")
PNP_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "pymacros",
                       "cells", "fixed_devices", "bjt", "pnp", "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")

# LAYERS
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met4label": (71, 5), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "boundary": (235, 4),
}

# cut, lower metal, upper metal, size, space, margin
CUTS = {
    "mcon": ("mcon", "li1", "met1", 170, 190, 60),
    "via": ("via", "met1", "met2", 150, 170, 85),
    "via2": ("via2", "met2", "met3", 200, 200, 85),
    "via3": ("via3", "met3", "met4", 200, 200, 90),
}


def snap(value):
    return value - value % 5


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.read(PNP_GDS)
        self.pnp = self.layout.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
        self.top = self.layout.create_cell("loubri_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in L.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        assert x2 > x1 and y2 > y1, (layer, x1, y1, x2, y2)
        self.top.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def region(self, layer, region):
        self.top.shapes(self.index[layer]).insert(region)

    def cuts(self, kind, x1, y1, x2, y2):
        cut, lower, upper, size, space, margin = CUTS[kind]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = (x2 - x1 - 2 * margin + space) // (size + space)
        ny = (y2 - y1 - 2 * margin + space) // (size + space)
        assert nx >= 1 and ny >= 1, (kind, x1, y1, x2, y2)
        ox = x1 + snap((x2 - x1 - nx * size - (nx - 1) * space) // 2)
        oy = y1 + snap((y2 - y1 - ny * size - (ny - 1) * space) // 2)
        for i in range(nx):
            for j in range(ny):
                cx = ox + i * (size + space)
                cy = oy + j * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)

    def label(self, text, x, y):
        self.top.shapes(self.index["met4label"]).insert(db.Text(text, db.Trans(x, y)))


def weave(counts):
    # spread members by their counts, Bresenham style: equal counts give ABCABC
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for i in range(total):
        name = max(counts, key=lambda n: (counts[n] * (i + 1) / total - placed[n], -list(counts).index(n)))
        placed[name] += 1
        order.append(name)
    return order


def share(total, parts):
    base, extra = divmod(total, parts)
    # remainder to the middle parts first, so the split stays symmetric
    middle = sorted(range(parts), key=lambda i: (abs(i - (parts - 1) / 2), i))
    counts = [base] * parts
    for i in middle[:extra]:
        counts[i] += 1
    return counts


def families(table, parts):
    # family -> one list a part of member names; every member gets its own symmetric
    # share of each part, so the members of a family keep one centroid
    # MOS pieces are stacks, resistor pieces are units
    result = {}
    if table is MOS:
        pieces = {row[0]: (row[4] // row[6], row[5]) for row in table}
        assert all(row[4] % row[6] == 0 for row in table), "a group of whole stacks"
    else:
        pieces = {row[0]: (row[3], row[5]) for row in table}
    for family in dict.fromkeys(f for _, f in pieces.values()):
        split = {name: share(count, parts) for name, (count, f) in pieces.items() if f == family}
        result[family] = [weave({name: counts[p] for name, counts in split.items() if counts[p]})
                          for p in range(parts)]
    return result


def arrange(table, parts):
    # each part (row or column) weaves its families' pieces
    pieces = families(table, parts)
    arranged = []
    for part in range(parts):
        queues = {family: list(lists[part]) for family, lists in pieces.items()}
        order = weave({family: len(queue) for family, queue in queues.items() if queue})
        arranged.append([queues[family].pop(0) for family in order])
    return arranged


# MOS UNIT
# local frame: diffusion (0, 0)-(8.58, 0.5), source at x = 0, drain at 8.58, gate contact above

MOS_PITCH = 1500  # poly 0.37 apart, one strap a unit on each side
DIFF_W, DIFF_H = 8580, 500
GATE_NETS = list(dict.fromkeys(row[2] for row in MOS))
SPINE_X = {net: 1000 + 1000 * i for i, net in enumerate(GATE_NETS)}
SPINE_W = 300
BUS_PITCH, BUS_W = 800, 400
RES_PITCH = 1270  # npc and psdm merged; 1.19 fails poly.2


class Frame:
    def __init__(self, canvas, x0, y0, mirror):
        self.canvas, self.x0, self.y0, self.mirror = canvas, x0, y0, mirror

    def x(self, local):
        return self.x0 + (DIFF_W - local if self.mirror else local)

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.x(x1), self.y0 + y1, self.x(x2), self.y0 + y2)


def draw_mos(frame, gate):
    frame.box("diff", 0, 0, DIFF_W, DIFF_H)
    frame.box("poly", 290, -130, 8290, 1000)
    frame.box("psdm", -125, -125, DIFF_W + 125, DIFF_H + 125)
    frame.box("lvtn", 110, -180, 8470, 680)
    for x in (65, 8345):
        frame.box("licon", x, 165, x + 170, 335)
        frame.box("li1", x - 35, 85, x + 205, 415)
        frame.box("mcon", x, 165, x + 170, 335)
    gx = SPINE_X[gate] if gate else 550
    frame.box("licon", gx - 85, 735, gx + 85, 905)
    frame.box("npc", gx - 185, 635, gx + 185, 1005)
    frame.box("li1", gx - 165, 655, gx + 165, 985)
    if gate:
        frame.box("mcon", gx - 85, 735, gx + 85, 905)
    else:
        # dummy: gate to source in li1
        frame.box("li1", 30, 85, 270, 985)
        frame.box("li1", 30, 655, gx + 165, 985)


def draw_ntap(frame):
    frame.box("tap", 0, 40, DIFF_W, 460)
    frame.box("nsdm", -125, -85, DIFF_W + 125, 585)
    frame.box("li1", 0, 80, DIFF_W, 420)
    for x in range(200, DIFF_W - 200, 500):
        frame.box("licon", x, 165, x + 170, 335)
    frame.box("mcon", 65, 165, 235, 335)


def strap(canvas, frame, local_x, line_centre):
    # source or drain contact out to its bus line in met1, across the other lines
    inner = 265 if local_x == 0 else DIFF_W - 265
    canvas.box("met1", frame.x(inner), frame.y0 + 80, line_centre, frame.y0 + 420)
    canvas.cuts("via", line_centre - 200, frame.y0 + 80, line_centre + 200, frame.y0 + 420)


def inner(frame, local_x):
    # a stack's inner node: this unit's contact to the one above, li1 and met1
    x = 65 if local_x == 0 else 8345
    frame.box("li1", x - 35, 85, x + 205, MOS_PITCH + 415)
    frame.box("met1", x - 60, 80, x + 230, MOS_PITCH + 420)


# MOS BLOCK
# columns of units stacked along y, channel along x; columns alternate in x so that
# neighbours share a bus bundle, sources on one side and drains on the other

def mos_columns():
    # the mirror run at the middle of each column, DAC and bias units beside it
    pieces = families(MOS, MOS_COLUMNS)
    columns = []
    for c in range(MOS_COLUMNS):
        # reversed on odd columns: A, B and O share one centroid
        centre = pieces[MOS_CENTRE][c][::-1 if c % 2 else 1]
        queues = {f: list(p[c]) for f, p in pieces.items() if f != MOS_CENTRE and p[c]}
        side = [queues[f].pop(0) for f in weave({f: len(q) for f, q in queues.items()})]
        half = len(side) // 2
        columns.append(side[:half] + centre + side[half:])
    return columns


def mos_slots():
    # one slot a unit: (group, net on the source side, net on the drain side), or tap or dummy.
    # A stack zig-zags from its drain end up the column, so that each inner node joins two
    # neighbours on one side; an even stack ends on the drain side, SD included
    group = {row[0]: row for row in MOS}
    made = {}
    slots = []
    for pieces in mos_columns():
        body, run = [], 0
        for name in pieces:
            _, drain, _, source, _, _, stack = group[name]
            # no stack across a tap row
            if run + stack > MOS_TAP_EVERY:
                body.append("tap")
                run = 0
            made[name] = made.get(name, 0) + 1
            nets = [MOS_TRUNK.get(drain, drain)]
            nets += ["%s.%d.%d" % (name, made[name], i) for i in range(1, stack)] + [source]
            for i in range(stack):
                body.append((name, nets[i + 1], nets[i]) if i % 2 == 0 else (name, nets[i], nets[i + 1]))
            run += stack
        slots.append(["tap", "dummy"] + body + ["dummy", "tap"])
    # every inner node on two neighbouring slots, on one side
    for column in slots:
        seen = {}
        for k, slot in enumerate(column):
            for side in (1, 2):
                if isinstance(slot, tuple) and "." in slot[side]:
                    seen.setdefault((slot[side], side), []).append(k)
        assert all(len(ks) == 2 and ks[1] == ks[0] + 1 for ks in seen.values()), seen
    return slots


def side_nets(slots, side):
    used = {slot[side] for column in slots for slot in column if isinstance(slot, tuple)}
    order = [net for row in MOS for net in (row[3], MOS_TRUNK.get(row[1], row[1]))]
    return ["VDD"] + [net for net in dict.fromkeys(order) if net in used]


def mos_block(canvas, x0, y0):
    slots = mos_slots()
    group = {row[0]: row for row in MOS}
    source_nets = side_nets(slots, 1)
    drain_nets = side_nets(slots, 2)
    gate_nets = [net for net in GATE_NETS if any(row[2] == net for row in MOS)]

    height = max(len(s) for s in slots) * MOS_PITCH + MOS_PITCH // 2

    header_nets = list(dict.fromkeys(source_nets + drain_nets + gate_nets))
    header_y = {net: y0 + 600 + i * 900 for i, net in enumerate(header_nets)}
    base = y0 + 600 + len(header_nets) * 900 + 1200

    # bundle c sits left of column c
    x = x0
    frames, bundles = [], []
    for c in range(MOS_COLUMNS):
        mirror = c % 2 == 1
        if c == 0:
            bundles.append({net: x + BUS_PITCH // 2 + i * BUS_PITCH for i, net in enumerate(source_nets)})
            x += len(source_nets) * BUS_PITCH + 600
        # half a pitch up on mirrored columns: both neighbours strap into the shared bundle
        frames.append(Frame(canvas, x, base + (MOS_PITCH // 2 if mirror else 0), mirror))
        x += DIFF_W + 600
        nets = source_nets if mirror else drain_nets
        bundles.append({net: x + BUS_PITCH // 2 + i * BUS_PITCH for i, net in enumerate(nets)})
        x += len(nets) * BUS_PITCH + 600
    x_end = x

    canvas.box("nwell", x0, base - 400, x_end, base + height + 200)

    ends = {}
    for c, frame in enumerate(frames):
        sources, drains = (bundles[c + 1], bundles[c]) if frame.mirror else (bundles[c], bundles[c + 1])
        for k, slot in enumerate(slots[c]):
            unit = Frame(canvas, frame.x0, frame.y0 + k * MOS_PITCH, frame.mirror)
            if slot == "tap":
                draw_ntap(unit)
                strap(canvas, unit, 0, sources["VDD"])
            elif slot == "dummy":
                draw_mos(unit, None)
                strap(canvas, unit, 0, sources["VDD"])
                strap(canvas, unit, DIFF_W, drains["VDD"])
            else:
                name, source, drain = slot
                draw_mos(unit, group[name][2])
                for local_x, net, lines in ((0, source, sources), (DIFF_W, drain, drains)):
                    if "." not in net:
                        strap(canvas, unit, local_x, lines[net])
                    elif slots[c][k + 1][1 if local_x == 0 else 2] == net:
                        inner(unit, local_x)

        # gate spines down to the header
        top = frame.y0 + len(slots[c]) * MOS_PITCH
        for net in gate_nets:
            if not any(group[s[0]][2] == net for s in slots[c] if isinstance(s, tuple)):
                continue
            sx, hy = frame.x(SPINE_X[net]), header_y[net]
            canvas.box("met1", sx - SPINE_W // 2, hy - 200, sx + SPINE_W // 2, top)
            canvas.cuts("via", sx - 200, hy - 200, sx + 200, hy + 200)
            canvas.cuts("via2", sx - 250, hy - 250, sx + 250, hy + 250)
            ends[net] = max(ends.get(net, 0), sx + 250)

    # bundle lines down to the header
    for lines in bundles:
        for net, lx in lines.items():
            hy = header_y[net]
            canvas.box("met2", lx - BUS_W // 2, hy - 250, lx + BUS_W // 2, base + height)
            canvas.cuts("via2", lx - 250, hy - 250, lx + 250, hy + 250)
            ends[net] = max(ends.get(net, 0), lx + 250)

    header = {net: (header_y[net], ends[net]) for net in header_nets}
    return (x_end, base + height + 200), header, slots


# RESISTOR ARRAY
# units side by side along x, bodies along y; series straps and outputs on met2 tracks
# in the channels between rows, met1 stubs from the heads

HEAD = 2080
BODY = 30000
TRACK_MIN, TRACK_SPACE = 400, 400


def res_units():
    # every unit of every group: (group, p net, n net, extra nets at p)
    units = {}
    for name, p, n, count, branches, _ in RES:
        series = count - sum(branches)
        nodes = ["%s.%d" % (name, i) for i in range(1, series + 1)]
        chain = []
        p, n = RES_TRUNK.get(p, p), RES_TRUNK.get(n, n)
        for k in range(series):
            chain.append((p if k == 0 else nodes[k - 1], nodes[k]))
        for b, length in enumerate(branches):
            ends = [nodes[-1] if nodes else p]
            ends += ["%s.b%d.%d" % (name, b + 1, i) for i in range(1, length)] + [n]
            for k in range(length):
                chain.append((ends[k], ends[k + 1]))
        units[name] = chain
    return units


def res_plan():
    rows = arrange(RES, RES_ROWS)
    width = max(len(r) for r in rows)
    grid = []
    for r, units in enumerate(rows):
        units = units[::-1] if r % 2 else units
        spare = width - len(units)
        grid.append(["dummy"] * (1 + spare // 2) + units + ["dummy"] * (1 + spare - spare // 2))

    # chain order follows the array in a serpentine
    places = {}
    for r, row in enumerate(grid):
        order = range(len(row)) if r % 2 == 0 else range(len(row) - 1, -1, -1)
        for j in order:
            if row[j] != "dummy":
                places.setdefault(row[j], []).append((r, j))

    # chains that end on an emitter line run downwards, to end beside the bipolar array
    for name, _, n, _, _, _ in RES:
        if n in EMITTER_ENDS:
            places[name].reverse()

    terminals = []  # (channel, slot, side, nets)
    node_channel = {}
    chains = res_units()
    for name, chain in chains.items():
        spots = places[name]
        assert len(spots) == len(chain), name
        for k, ((p, n), (r, j)) in enumerate(zip(chain, spots)):
            if p in node_channel:
                p_top = node_channel[p] == r + 1
            else:
                # first unit: pick the side so that this row's run leaves towards the next row
                run = 1
                while k + run < len(spots) and spots[k + run][0] == r and chain[k + run][0] == chain[k + run - 1][1]:
                    run += 1
                next_row = spots[k + run][0] if k + run < len(spots) else r
                want_top = next_row > r
                p_top = (run % 2 == 1) != want_top if next_row != r else False
            top, bottom = (p, n) if p_top else (n, p)
            for net, channel, side in ((top, r + 1, "top"), (bottom, r, "bottom")):
                if "." in net:
                    node_channel.setdefault(net, channel)
                nets = [net]
                if k == 0 and net == chain[0][0] and name in RES_SENSE:
                    nets.append(RES_SENSE[name])
                terminals.append((channel, j, side, nets))
    for r, row in enumerate(grid):
        for j in (j for j, s in enumerate(row) if s == "dummy"):
            terminals.append((r + 1, j, "top", ["VSS"]))
            terminals.append((r, j, "bottom", ["VSS"]))

    seen = {}
    for channel, _, _, nets in terminals:
        for net in nets:
            seen.setdefault(net, set()).add(channel)
    cross = sorted(net for net, chans in seen.items() if "." in net and len(chans) > 1)
    return grid, terminals, cross, chains


def stub_x(x0, j, side):
    left = x0 + j * RES_PITCH
    return (left, left + 350) if side == "top" else (left + 650, left + 1000)


def res_block(canvas, x0, y0, plan, trunk_x, jumper_x):
    grid, terminals, cross, _ = plan
    channels = RES_ROWS + 1

    # tracks by the left-edge rule; nets that leave the array start at its left edge
    tracks = {}
    for c in range(channels):
        spans = {}
        for channel, j, side, nets in terminals:
            if channel != c:
                continue
            sx1, sx2 = stub_x(x0, j, side)
            for net in nets:
                lo, hi = spans.get(net, (sx1, sx2))
                spans[net] = (min(lo, sx1), max(hi, sx2))
        leaving = {net for net in spans if "." not in net or net in cross}
        order = sorted(spans, key=lambda n: (0 if n in leaving else 1, spans[n][0], n))
        lanes, lane_w, lane_of = [], [], {}
        for net in order:
            start = -10 ** 9 if net in leaving else spans[net][0]
            width = TRACK_W.get(net, TRACK_MIN)
            for t, last in enumerate(lanes):
                if last + 600 <= start and lane_w[t] == width:
                    lanes[t] = spans[net][1]
                    lane_of[net] = t
                    break
            else:
                lanes.append(spans[net][1])
                lane_w.append(width)
                lane_of[net] = len(lanes) - 1
        tracks[c] = (lane_of, spans, lane_w)

    # rows and channels along y; track centres
    y = y0
    centre, body_y = [], []
    for c in range(channels):
        lane_w = tracks[c][2]
        y += 600
        centres = []
        for w in lane_w:
            centres.append(y + w // 2)
            y += w + TRACK_SPACE
        centre.append(centres)
        y += 200
        if c < RES_ROWS:
            body_y.append(y + HEAD)
            y += 2 * HEAD + BODY

    def track(c, net):
        lane = tracks[c][0][net]
        return centre[c][lane], tracks[c][2][lane] // 2

    # units
    for r, row in enumerate(grid):
        for j in range(len(row)):
            draw_res(canvas, x0 + j * RES_PITCH, body_y[r])

    # stubs and vias
    for channel, j, side, nets in terminals:
        sx1, sx2 = stub_x(x0, j, side)
        ys = [track(channel, net) for net in nets]
        if side == "top":
            pad = body_y[channel - 1] + BODY + HEAD
            canvas.box("met1", sx1, pad - 200, sx2, max(ty + h for ty, h in ys))
        else:
            pad = body_y[channel] - HEAD
            canvas.box("met1", sx1, min(ty - h for ty, h in ys), sx2, pad + 200)
        for ty, h in ys:
            canvas.cuts("via", sx1, ty - h, sx2, ty + h)

    # tracks, out to trunks or jumpers
    outlets = []
    jumper_span = {}
    for c in range(channels):
        lanes, spans, _ = tracks[c]
        for net in lanes:
            ty, h = track(c, net)
            lo, hi = spans[net]
            if net in cross:
                jx = jumper_x[net]
                canvas.box("met2", jx - 350, ty - h, hi, ty + h)
                canvas.cuts("via2", jx - 350, ty - h, jx + 350, ty + h)
                canvas.cuts("via3", jx - 350, ty - h, jx + 350, ty + h)
                a, b = jumper_span.get(net, (ty, ty))
                jumper_span[net] = (min(a, ty - h), max(b, ty + h))
            elif "." in net:
                canvas.box("met2", lo, ty - h, hi, ty + h)
            else:
                tx1, tx2 = trunk_x[net]
                canvas.box("met2", tx1, ty - h, hi, ty + h)
                canvas.cuts("via2", tx1, ty - h, tx2, ty + h)
                canvas.cuts("via3", tx1, ty - h, tx2, ty + h)
                if net in TRACK_W:
                    # doubled in met3 along its length
                    canvas.cuts("via2", tx2 + 400, ty - h, hi, ty + h)
                    canvas.box("met3", tx1, ty - h, hi, ty + h)
                outlets.append((net, c, ty, tx2, hi, 2 * h))
    for net, (a, b) in jumper_span.items():
        jx = jumper_x[net]
        canvas.box("met4", jx - 250, a, jx + 250, b)

    x_end = x0 + len(grid[0]) * RES_PITCH
    return (x_end, y + 600), body_y, outlets


def draw_res(canvas, x, y):
    canvas.box("poly", x, y - HEAD, x + 1000, y + BODY + HEAD)
    canvas.box("polyres", x, y, x + 1000, y + BODY)
    canvas.box("rpm", x - 200, y - HEAD - 200, x + 1200, y + BODY + HEAD + 200)
    canvas.box("npc", x - 140, y - HEAD - 140, x + 1140, y + BODY + HEAD + 140)
    canvas.box("psdm", x - 140, y - HEAD - 140, x + 1140, y + BODY + HEAD + 140)
    for bottom in (y - HEAD, y + BODY):
        canvas.box("licon", x + 405, bottom + 80, x + 595, bottom + 2080)
        canvas.box("li1", x, bottom, x + 1000, bottom + 2160)
        canvas.box("met1", x, bottom, x + 1000, bottom + 2160)
        for k in range(3):
            cy = bottom + 580 + k * 500
            canvas.box("mcon", x + 415, cy - 85, x + 585, cy + 85)


# BIPOLAR ARRAY
# 7 x 7 kit cells: Q2 at the centre, QB around it, Q1 on the outer ring at the side
# midpoints, dummies elsewhere; bases and collectors on one met1 grid

CELL = 6700


def pnp_map():
    side, mid = PNP_SIDE, PNP_SIDE // 2
    counts = {name: count for name, _, count in PNP}
    grid = [["dummy"] * side for _ in range(side)]
    grid[mid][mid] = "Q2"
    for k in range(side):
        for i in range(side):
            if (k, i) != (mid, mid) and max(abs(k - mid), abs(i - mid)) <= 2:
                grid[k][i] = "QB"
    for k, i in ((mid, 0), (mid, side - 1), (0, mid), (side - 1, mid)):
        grid[k][i] = "Q1"
    placed = {name: sum(row.count(name) for row in grid) for name in counts}
    assert placed == counts, (placed, counts)
    return grid


def tied(grid, k, i):
    # a unit of the middle row between two of its own group joins them in met2, which
    # leaves the row's tracks to Q2 and Q1
    name = grid[k][i]
    return (k == PNP_SIDE // 2 and name not in ("dummy", "Q2") and 0 < k < PNP_SIDE - 1
            and grid[k - 1][i] == name and grid[k + 1][i] == name)


def pnp_block(canvas, x0, y0, trunk_x):
    grid = pnp_map()
    emitter = {name: net for name, net, _ in PNP}
    side = PNP_SIDE
    size = side * CELL

    for k in range(side):
        for i in range(side):
            canvas.top.insert(db.CellInstArray(canvas.pnp.cell_index(), db.Trans(db.Vector(x0 + i * CELL, y0 + k * CELL))))

    # base and collector rings joined in li1; tap between neighbours' collector rings
    ring = db.Region(db.Box(x0 + 130, y0 + 130, x0 + size - 130, y0 + size - 130))
    for k in range(side):
        for i in range(side):
            ring -= db.Region(db.Box(x0 + i * CELL + 1305, y0 + k * CELL + 1305, x0 + i * CELL + 5395, y0 + k * CELL + 5395))
    canvas.region("li1", ring)
    for b in range(1, side):
        canvas.box("tap", x0 + b * CELL - 130, y0 + 130, x0 + b * CELL + 130, y0 + size - 130)
        canvas.box("tap", x0 + 130, y0 + b * CELL - 130, x0 + size - 130, y0 + b * CELL + 130)

    # ground grid
    def band(b):
        if b == 0:
            return 200, 1200
        if b == side:
            return size - 1200, size - 200
        return b * CELL - 500, b * CELL + 500
    for b in range(side + 1):
        lo, hi = band(b)
        canvas.cuts("mcon", x0 + lo, y0 + 200, x0 + hi, y0 + size - 200)
        canvas.box("met1", x0 + 200, y0 + lo, x0 + size - 200, y0 + hi)

    # ground return: one strap a grid line to the VSS trunk
    vx1, vx2 = trunk_x["VSS"]
    for b in range(side + 1):
        lo, hi = band(b)
        canvas.cuts("via", x0 + 200, y0 + lo, x0 + 1200, y0 + hi)
        canvas.box("met2", vx1, y0 + lo, x0 + 1200, y0 + hi)
        canvas.cuts("via2", vx1, y0 + lo, vx2, y0 + hi)
        canvas.cuts("via3", vx1, y0 + lo, vx2, y0 + hi)

    # emitters: met3 tracks across each row out to their trunks
    lines = []
    for k in range(side):
        tracks = []
        for i in range(side):
            if grid[k][i] != "dummy" and not tied(grid, k, i):
                for trunks in PNP_TRACKS.get(emitter[grid[k][i]], [[emitter[grid[k][i]]]]):
                    if trunks not in tracks:
                        tracks.append(trunks)
        count = len(tracks)
        width = snap((2900 - (count - 1) * 350) // count) if count else 0
        band = [(1900 + t * (width + 350), 1900 + t * (width + 350) + width) for t in range(count)]
        ends = [0] * count
        for i in range(side):
            name = grid[k][i]
            cx, cy = x0 + i * CELL, y0 + k * CELL
            if name == "dummy":
                canvas.box("met1", cx + 3000, cy + 4500, cx + 3700, cy + CELL - 500)
                continue
            if tied(grid, k, i):
                canvas.cuts("via", cx + 2000, cy + 1900, cx + 4700, cy + 4800)
                canvas.box("met2", cx + 2000, cy - CELL + 1900, cx + 4700, cy + CELL + 4800)
                continue
            for trunks in PNP_TRACKS.get(emitter[name], [[emitter[name]]]):
                t = tracks.index(trunks)
                lo, hi = band[t]
                canvas.cuts("via", cx + 2000, cy + lo, cx + 4700, cy + hi)
                canvas.cuts("via2", cx + 2000, cy + lo, cx + 4700, cy + hi)
                ends[t] = cx + 4700
        for t, trunks in enumerate(tracks):
            lo, hi = band[t]
            start = min(trunk_x[net][0] for net in trunks)
            canvas.box("met3", start, y0 + k * CELL + lo, ends[t], y0 + k * CELL + hi)
            for net in trunks:
                tx1, tx2 = trunk_x[net]
                canvas.cuts("via3", tx1, y0 + k * CELL + lo, tx2, y0 + k * CELL + hi)
            lines.append((trunks[0], k, y0 + k * CELL + (lo + hi) // 2, ends[t] - trunk_x[trunks[0]][1], hi - lo))
    return (x0 + size, y0 + size), lines


# TRUNKS
# one met4 line a net at the left edge; ports labelled at their top ends

def trunk_nets():
    # emitter and ground trunks nearest the arrays
    inner = list(MOS_TRUNK.values()) + list(dict.fromkeys(row[3] for row in MOS))
    nets = PORTS + [n for n in inner if n not in PORTS]
    return [n for n in nets if n not in TRUNK_NEAR] + TRUNK_NEAR


def build():
    canvas = Canvas()
    trunk_x = {}
    x = 0
    for net in trunk_nets():
        w = TRUNK_W.get(net, 1000)
        trunk_x[net] = (x, x + w)
        x += w + 700

    plan = res_plan()
    cross = plan[2]
    jumper_x = {net: x + 500 + i * 1000 for i, net in enumerate(cross)}
    x_blocks = x + len(cross) * 1000 + 1500

    (px, py), emitter_lines = pnp_block(canvas, x_blocks, 0, trunk_x)
    (rx, ry), body_y, outlets = res_block(canvas, x_blocks, py + 2000, plan, trunk_x, jumper_x)
    (mx, my), header, mos_slots = mos_block(canvas, x_blocks, ry + 1000)

    for net, (hy, end) in header.items():
        tx1, tx2 = trunk_x[net]
        canvas.box("met3", tx1, hy - 250, end, hy + 250)
        canvas.cuts("via3", tx1, hy - 250, tx2, hy + 250)

    top = my + 1000
    for net, (tx1, tx2) in trunk_x.items():
        canvas.box("met4", tx1, 0, tx2, top)
    for net in PORTS:
        tx1, tx2 = trunk_x[PORT_TRUNK.get(net, net)]
        canvas.label(net, (tx1 + tx2) // 2, top - 500)

    right = max(px, rx, mx) + 500
    canvas.box("boundary", 0, 0, right, top)
    return canvas, {
        "size_um": (right / 1000, top / 1000),
        "trunks": trunk_x, "top": top, "emitters": emitter_lines, "outlets": outlets,
        "res_rows": plan[0], "res_body_y": body_y, "cross": cross, "mos_slots": mos_slots,
        "blocks": {"pnp": (x_blocks, 0, px, py), "res": (x_blocks, py + 2000, rx, ry), "mos": (x_blocks, ry + 1000, mx, my)},
    }


def main():
    canvas, info = build()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    canvas.layout.write(OUT)
    w, h = info["size_um"]
    print("wrote %s, %.2f x %.2f um, %.0f um2" % (os.path.relpath(OUT, ROOT), w, h, w * h))
    print("resistor nodes on jumpers: %s" % (" ".join(info["cross"]) or "none"))


if __name__ == "__main__":
    sys.exit(main())
