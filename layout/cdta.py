import os
import pya

# sizes: total width (um), length (um), fingers
SIZES = {
    "MB": (3.5, 4, 1),
    "MSP": (42, 4, 12),
    "MSN": (21, 4, 6),
    "MCP": (48, 0.5, 8),
    "MCN": (48, 0.5, 8),
    "MRP": (3, 4, 3),
    "MRN": (3, 4, 3),
    "MLP": (4, 1, 2),
    "MLN": (4, 1, 2),
    "MQD": (42, 0.5, 15),
    "MQO": (42, 0.5, 15),
    "MQC": (60, 0.5, 15),
    "MZO": (108, 3, 18),
    "MGM": (7.8, 7, 13),
    "MT": (31.2, 7, 52),
    "M1": (15.6, 3, 13),
    "M2": (15.6, 3, 13),
    "P1D": (60, 0.5, 10),
    "P1A": (60, 0.5, 10),
    "P1B": (60, 0.5, 10),
    "P2D": (60, 0.5, 10),
    "P2A": (60, 0.5, 10),
    "P2B": (60, 0.5, 10),
    "C1A": (40, 0.5, 10),
    "C1B": (40, 0.5, 10),
    "C2A": (40, 0.5, 10),
    "C2B": (40, 0.5, 10),
    "N1D": (5, 2, 2),
    "N1O": (5, 2, 2),
    "N2D": (5, 2, 2),
    "N2O": (5, 2, 2),
}

# kind, drain, gate, source
DEVICES = {
    "MB": ("nmos", "ibcg", "ibcg", "vss"),
    "MSP": ("nmos", "p", "ibcg", "vss"),
    "MSN": ("nmos", "n", "ibcg", "vss"),
    "MCP": ("nmos", "z", "gp", "p"),
    "MCN": ("nmos", "ng", "gn", "n"),
    "MRP": ("nmos", "gp", "p", "vss"),
    "MRN": ("nmos", "gn", "n", "vss"),
    "MLP": ("pmos", "gp", "vlg", "vdd"),
    "MLN": ("pmos", "gn", "vlg", "vdd"),
    "MQD": ("pmos", "ng", "ng", "vdd"),
    "MQO": ("pmos", "qo", "ng", "vdd"),
    "MQC": ("pmos", "p", "vcp", "qo"),
    "MZO": ("pmos", "z", "vzo", "vdd"),
    "MGM": ("nmos", "ibgm", "ibgm", "vss"),
    "MT": ("nmos", "tail", "ibgm", "vss"),
    "M1": ("nmos", "d1", "z", "tail"),
    "M2": ("nmos", "d2", "vref", "tail"),
    "P1D": ("pmos", "d1", "d1", "vdd"),
    "P1A": ("pmos", "c1a", "d1", "vdd"),
    "P1B": ("pmos", "c1b", "d1", "vdd"),
    "P2D": ("pmos", "d2", "d2", "vdd"),
    "P2A": ("pmos", "c2a", "d2", "vdd"),
    "P2B": ("pmos", "c2b", "d2", "vdd"),
    "C1A": ("pmos", "xp", "vcp", "c1a"),
    "C1B": ("pmos", "g1", "vcp", "c1b"),
    "C2A": ("pmos", "xn", "vcp", "c2a"),
    "C2B": ("pmos", "g2", "vcp", "c2b"),
    "N1D": ("nmos", "g1", "g1", "vss"),
    "N1O": ("nmos", "xn", "g1", "vss"),
    "N2D": ("nmos", "g2", "g2", "vss"),
    "N2O": ("nmos", "xp", "g2", "vss"),
}
RAIL = {"nmos": "vss", "pmos": "vdd"}


def units(pattern):
    return "".join(c * 2 for c in pattern)


def run(letter, device):
    return letter * SIZES[device][2]


def mirrored(pattern):
    return pattern[::-1].swapcase()


# finger patterns: one letter a finger, * a dummy on the rail, + a dummy shorted to the
# diffusion beside it, a space a diffusion break, lower case the mirrored side;
# a pattern must hold each device's finger count, so edit it with the table
LOADS = ["ABDBA", "DBABD", "ADBDA"]
SINKS = ["DOOD"]
TAIL_MIXED = "*" + units("TGT") + "*"
TAIL_PLAIN = "*" + units("TTT") + "*"
INPUT_ROW = "*" + units("PNP") + "*"
GROUPS = {
    "mirror": ({"D": "MQD", "O": "MQO"}, ["+D" + units("ODODODODODODOD") + "O+"]),
    "mirror_cascode": ({"Q": "MQC"}, ["*" + run("Q", "MQC") + "+"]),
    "output": ({"Z": "MZO"}, ["*ZZZZZZ*"] * 3),
    "loads": ({"D": "P1D", "A": "P1A", "B": "P1B", "d": "P2D", "a": "P2A", "b": "P2B"},
              ["*" + units(side + mirrored(side)) + "*" for side in LOADS]),
    "cascodes": ({"A": "C1A", "B": "C1B", "a": "C2A", "b": "C2B"},
                 [run("A", "C1A") + " " + run("a", "C2A"), run("B", "C1B") + " " + run("b", "C2B")]),
    "booster_loads": ({"P": "MLP", "N": "MLN"}, ["*PPNN*"]),
    "common_gates": ({"P": "MCP", "N": "MCN", "p": "MRP", "n": "MRN"},
                     [run("P", "MCP") + " " + run("N", "MCN"), run("p", "MRP") + " " + run("n", "MRN")]),
    "tail": ({"T": "MT", "G": "MGM"},
             [TAIL_MIXED, TAIL_PLAIN, TAIL_MIXED, TAIL_PLAIN, TAIL_MIXED, "*TT G TT*",
              TAIL_MIXED, TAIL_PLAIN, TAIL_MIXED, TAIL_PLAIN, TAIL_MIXED]),
    # the rows are cross-coupled, so the centroids share x and sit 1/13 of a row pitch apart
    "pair": ({"A": "M1", "B": "M2"}, ["* ABBAABBAABBAA *", "* BAABBAABBAABB *"]),
    "sinks": ({"D": "N1D", "O": "N1O", "d": "N2D", "o": "N2O"},
              ["+" + row + " " + mirrored(row) + "+" for row in SINKS]),
    "inputs": ({"P": "MSP", "N": "MSN", "B": "MB"},
               [INPUT_ROW, "*PPN+", "*B+", "+NPP*", INPUT_ROW]),
}

# MQC has its bulk on its source, in a separate well tied to qo
WELL_NET = {"mirror_cascode": "qo"}

# bands from the top, each a list of slots side by side, a slot one group or a stack of
# groups from the top, and the gap under each band
BANDS = [["mirror_cascode", "mirror"],
         ["output", ("cascodes", "booster_loads"), "loads"],
         ["common_gates", "tail"],
         ["pair"],
         ["sinks", "inputs"]]
BAND_GAPS = [2.5, 1.2, 0.4, 0.4]

# the band under the mirror is packed from 1 um off the left edge, which keeps its wells in the cell,
# the output over the common gates for the z column and the loads over the pair for d1 and d2
LEFT_PACKED = [1]

# rules and pitches (um)
CONTACT_PITCH = 0.38
GATE_EDGE = 0.40
GATE_PITCH = 0.6
TRACK_PITCH = 0.6
WIRE = 0.3
STRIP_GAP = 0.8
ROW_GAP = 0.5
MARGIN = 0.6
TAP_WIDTH = {"nmos": 0.78, "pmos": 1.0}
BAND_GAP = 0.4
COLUMN_PITCH = 0.6

L_POLY, L_CONT = (5, 0), (6, 0)
L_NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cdta")


def grid(value):
    return round(value / 0.005) * 0.005


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    top.shapes(index).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def via(level, x, y):
    h = WIRE / 2
    rect(METAL[level], x - h, y - h, x + h, y + h)
    rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL[level + 1], x - h, y - h, x + h, y + h)


def label(level, net, x, y):
    # magic reads a port from the pin layer, the kit's klayout decks from the text layer
    h = WIRE / 2
    rect(PIN[level], x - h, y - h, x + h, y + h)
    for layer in (PIN[level], (METAL[level][0], 25)):
        top.shapes(layout.layer(*layer)).insert(pya.Text(net, nm(x), nm(y)))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))


def fmt(value):
    return f"{round(value, 3):g}u"


# row planning

def diffusion_nets(marks, legend, rail):
    lead = len(marks) - len(marks.lstrip("+"))
    if lead and len(marks) > lead:
        nets = diffusion_nets(marks[lead:], legend, rail)
        return [nets[0]] * lead + nets
    for start in (0, 1):
        nets, ok = [], True
        first = legend.get(marks[0])
        nets.append(rail if first is None else DEVICES[first][3 if start == 0 else 1])
        for mark in marks:
            if mark == "+":
                nets.append(nets[-1])
                continue
            device = legend.get(mark)
            d, s = (rail, rail) if device is None else (DEVICES[device][1], DEVICES[device][3])
            if nets[-1] == s:
                nets.append(d)
            elif nets[-1] == d:
                nets.append(s)
            else:
                ok = False
                break
        if ok:
            return nets
    raise ValueError(f"no shared diffusion along {marks}")


def plan_row(pattern, legend, well):
    devices = [legend[c] for c in pattern if c not in "*+ "]
    kinds = {DEVICES[d][0] for d in devices}
    shapes = {(round(SIZES[d][0] / SIZES[d][2], 3), SIZES[d][1]) for d in devices}
    assert len(kinds) == 1 and len(shapes) == 1, f"row {pattern} mixes kinds or finger sizes"
    kind, (width, length) = kinds.pop(), shapes.pop()

    # the kit's pcells draw no contacts in a finger under 0.3 um off the 10 nm grid
    assert width >= 0.3 or abs(width * 100 - round(width * 100)) < 1e-6, f"row {pattern}: finger of {width} um"
    rail = well or RAIL[kind]
    pitch = length + CONTACT_PITCH
    row = dict(kind=kind, width=width, length=length, strips=[], stripes=[], fingers=[])
    x = 0.0
    for text in pattern.split():
        nets = diffusion_nets(text, legend, rail)
        row["strips"].append((x, len(text)))
        for i, net in enumerate(nets):
            row["stripes"].append((x + 0.15 + i * pitch, net))
        for i, mark in enumerate(text):
            left = x + 0.34 + i * pitch
            row["fingers"].append(dict(x=left, device=legend.get(mark)))
        x += len(text) * pitch + 0.30 + STRIP_GAP
    row["span"] = x - STRIP_GAP

    # gate bar levels, nets side by side sharing one
    bars = {}
    for f in row["fingers"]:
        if f["device"]:
            bars.setdefault(DEVICES[f["device"]][2], []).append(f["x"])
    row["bars"] = bars
    row["gate_levels"], spans = {}, []
    for net, lefts in bars.items():
        lo, hi = min(lefts), max(lefts) + length
        k = 0
        while any(level == k and not (hi + 0.3 < a or lo - 0.3 > b) for level, a, b in spans):
            k += 1
        spans.append((k, lo, hi))
        row["gate_levels"][net] = k
    gate_levels = 1 + max(row["gate_levels"].values())
    row["top"] = width + GATE_EDGE + 0.36 + GATE_PITCH * (gate_levels - 1)

    extents = {}
    for sx, net in row["stripes"]:
        lo, hi = extents.get(net, (sx, sx))
        extents[net] = (min(lo, sx), max(hi, sx))
    row["extents"] = extents
    row["rail"] = rail
    row["left"], row["right"] = -0.31, row["span"] + 0.31
    return row


def track_y(row, net):
    return row["width"] - 0.3 - TRACK_PITCH * row["levels"][net]


def bar_y(row, net):
    return row["width"] + GATE_EDGE + 0.18 + GATE_PITCH * row["gate_levels"][net]


HEAD_Y = -GATE_EDGE - 0.18


# group and tile planning

def plan_group(name):
    legend, patterns = GROUPS[name]
    rows = [plan_row(p, legend, WELL_NET.get(name)) for p in patterns]
    counts = {}
    for row in rows:
        for f in row["fingers"]:
            if f["device"]:
                counts[f["device"]] = counts.get(f["device"], 0) + 1
    for device in legend.values():
        assert counts.get(device) == SIZES[device][2], \
            f"{name}: {device} has {counts.get(device)} fingers drawn, {SIZES[device][2]} in the table"
    width = max(r["right"] - r["left"] for r in rows)
    for row in rows:
        row["origin"] = ((width - (row["right"] - row["left"])) / 2 - row["left"], 0.0)

    # tracks: a net's bar spans its extent over all rows, the rail alone on its level
    spread = {}
    for row in rows:
        for net, (lo, hi) in row["extents"].items():
            a, b = spread.get(net, (lo + row["origin"][0], hi + row["origin"][0]))
            spread[net] = (min(a, lo + row["origin"][0]), max(b, hi + row["origin"][0]))
    named = [DEVICES[d][k] for d in legend.values() for k in (1, 3)]
    for row in rows:
        rail = row["rail"]
        levels, row["levels"] = [], {}
        for net in sorted(row["extents"], key=lambda n: (n != rail, named.index(n) if n in named else 99)):
            lo, hi = spread[net]
            for k, used in enumerate(levels):
                if net != rail and row["levels"].get(rail) != k and \
                        all(hi + TRACK_PITCH < a or lo - TRACK_PITCH > b for a, b in used):
                    used.append((lo, hi))
                    break
            else:
                k = len(levels)
                levels.append([(lo, hi)])
            row["levels"][net] = k
        low_track = row["width"] - 0.3 - TRACK_PITCH * (len(levels) - 1)
        row["stripe_bottom"] = min(0.0, low_track - 0.15)
        dummies = any(f["device"] is None for f in row["fingers"])
        row["bottom"] = min(row["stripe_bottom"], -GATE_EDGE - 0.36 if dummies else -0.31)
    y = 0.0
    for row in rows:
        y -= row["top"]
        row["origin"] = (row["origin"][0], y)
        y += row["bottom"] - ROW_GAP
    return dict(name=name, rows=rows, kind=rows[0]["kind"], width=width, height=-(y + ROW_GAP), spread=spread)


def side_fits(height):
    # side bar length whose end contacts keep 0.2 um from the crossing bars' contacts
    count = int((height - 0.14 + 0.18 + 1e-9) / 0.34)
    return height - (0.34 * count - 0.18 + 0.14) >= 0.12 - 1e-9


def snap_side(height, down=False):
    height = round(height, 2)
    while not side_fits(height):
        height = round(height + (-0.01 if down else 0.01), 2)
    return height


def slot_names(slot):
    return (slot,) if isinstance(slot, str) else slot


groups = {name: plan_group(name) for band in BANDS for slot in band for name in slot_names(slot)}
tiles = {}
for name, group in groups.items():
    tap = TAP_WIDTH[group["kind"]]
    tiles[name] = dict(inner_width=group["width"] + 2 * MARGIN,
                       inner_height=snap_side(group["height"] + 2 * MARGIN), tap=tap)


def outer(name):
    t = tiles[name]
    return t["inner_width"] + 2 * t["tap"], t["inner_height"] + 2 * t["tap"]


def slot_size(slot):
    names = slot_names(slot)
    return max(outer(n)[0] for n in names), sum(outer(n)[1] for n in names) + BAND_GAP * (len(names) - 1)


# slots stretched to their band's height, the last tile of a stack taking the rest, and the
# tiles of a stack to one width, which leaves no nBuLay notch beside the narrower one (NBL.b)
band_heights = []
cell_width = 0.0
for band in BANDS:
    height = max(slot_size(s)[1] for s in band)
    band_heights.append(height)
    for slot in band:
        for name in slot_names(slot):
            tiles[name]["inner_width"] = slot_size(slot)[0] - 2 * tiles[name]["tap"]
        last = slot_names(slot)[-1]
        t = tiles[last]
        t["inner_height"] = snap_side(t["inner_height"] + height - slot_size(slot)[1], down=True)
    gaps = (len(band) + 1) * BAND_GAP if len(band) > 1 else 0.0
    cell_width = max(cell_width, sum(slot_size(s)[0] for s in band) + gaps)

# bands from the top down, slots spread across the cell
y = 0.0
for b, band in enumerate(BANDS):
    y -= band_heights[b]
    total = sum(slot_size(s)[0] for s in band)
    gap = (cell_width - total) / (len(band) + 1)
    x = gap if len(band) > 1 else (cell_width - total) / 2
    # rings spread less than 2 um apart leave an nBuLay notch under 1.5 um (NBL.b), so such a band is packed
    if len(band) > 1 and gap < 2.0:
        gap = BAND_GAP
        x = (cell_width - total - gap * (len(band) - 1)) / 2
    elif b in LEFT_PACKED:
        gap, x = BAND_GAP, 1.0
    for slot in band:
        slot_width = slot_size(slot)[0]
        ty = y + band_heights[b]
        for name in slot_names(slot):
            w, h = outer(name)
            ty -= h
            tiles[name]["x"], tiles[name]["y"] = x + (slot_width - w) / 2, ty
            ty -= BAND_GAP
        x += slot_width + gap
    y -= BAND_GAPS[b] if b < len(BAND_GAPS) else 0.0
shift = -y
for tile in tiles.values():
    tile["y"] += shift
    tile["x"] = round(tile["x"], 2)
    tile["y"] = round(tile["y"], 2)
cell_height = round(shift, 2)

# drawing

def row_origin(name, row):
    tile, group = tiles[name], groups[name]
    ox, oy = row["origin"]
    x = tile["x"] + tile["tap"] + (tile["inner_width"] - group["width"]) / 2 + ox
    y = tile["y"] + tile["tap"] + (tile["inner_height"] + group["height"]) / 2 + oy
    return grid(x), grid(y)


M2 = {}


def m2_bar(key, net, y, x1, x2):
    M2[key] = dict(net=net, y=y, x1=min(x1, x2), x2=max(x1, x2))


def draw_row(name, index, row):
    x0, y0 = row_origin(name, row)
    w, length = row["width"], row["length"]
    pitch = length + CONTACT_PITCH
    for sx, n in row["strips"]:
        pcell(row["kind"], x0 + sx, y0, w=fmt(w * n), l=fmt(length), ng=n)

    # diffusion stripes and their tracks
    for sx, net in row["stripes"]:
        rect(METAL[1], x0 + sx - 0.15, y0 + row["stripe_bottom"], x0 + sx + 0.15, y0 + w)
        via(1, x0 + sx, y0 + track_y(row, net))
    base = x0 - row["origin"][0]
    for net in row["extents"]:
        lo, hi = groups[name]["spread"][net]
        m2_bar((name, index, net), net, y0 + track_y(row, net), base + lo - 0.15, base + hi + 0.15)

    # gates on bars above the row
    flare = max(0.0, 0.15 - length / 2)
    for net, lefts in row["bars"].items():
        by = y0 + bar_y(row, net)
        runs, start = [], lefts[0]
        for a, b in zip(lefts, lefts[1:] + [None]):
            if b is None or abs(b - a - pitch) > 1e-6:
                runs.append((start, a))
                start = b
        for a, b in runs:
            rect(L_POLY, x0 + a - flare, by - 0.18, x0 + b + length + flare, by + 0.18)
        for left in lefts:
            cx = x0 + left + length / 2
            rect(L_POLY, x0 + left, y0 + w, x0 + left + length, by)
            rect(L_CONT, cx - 0.08, by - 0.08, cx + 0.08, by + 0.08)
            via(1, cx, by)
        x1, x2 = x0 + lefts[0] + length / 2 - 0.15, x0 + lefts[-1] + length / 2 + 0.15
        rect(METAL[1], x1, by - 0.15, x2, by + 0.15)
        m2_bar((name, index, net, "gate"), net, by, x1, x2)

    # dummy gates below the row, tied to their own diffusions
    for f in row["fingers"]:
        if f["device"]:
            continue
        by = y0 + HEAD_Y
        cx = x0 + f["x"] + length / 2
        rect(L_POLY, x0 + f["x"], y0, x0 + f["x"] + length, by)
        rect(L_POLY, x0 + f["x"] - flare, by - 0.18, x0 + f["x"] + length + flare, by + 0.18)
        rect(L_CONT, cx - 0.08, by - 0.08, cx + 0.08, by + 0.08)
        for sx in (x0 + f["x"] - 0.19, x0 + f["x"] + length + 0.19):
            rect(METAL[1], sx - 0.15, by, sx + 0.15, y0)
        rect(METAL[1], x0 + f["x"] - 0.34, by - 0.15, x0 + f["x"] + length + 0.34, by + 0.15)


def draw_ring(tile, kind):
    x, y, t = tile["x"], tile["y"], tile["tap"]
    w, h = tile["inner_width"] + 2 * t, tile["inner_height"]
    tap = "ptap1" if kind == "nmos" else "ntap1"
    pcell(tap, x, y, w=fmt(w), l=fmt(t))
    pcell(tap, x, y + t + h, w=fmt(w), l=fmt(t))
    pcell(tap, x, y + t, w=fmt(t), l=fmt(h))
    pcell(tap, x + w - t, y + t, w=fmt(t), l=fmt(h))

    # metal1 along the side bars closes the notch at each corner (M1.b)
    inset = 0.14 if kind == "nmos" else 0.08
    for bx in (x, x + w - t):
        rect(METAL[1], bx + inset, y + t / 2, bx + t - inset, y + t * 1.5 + h)


def tile_box(name):
    t = tiles[name]
    return t["x"], t["y"], t["x"] + t["inner_width"] + 2 * t["tap"], t["y"] + t["inner_height"] + 2 * t["tap"]


def ring_net(name):
    return WELL_NET.get(name, RAIL[groups[name]["kind"]])


for name, tile in tiles.items():
    group = groups[name]
    draw_ring(tile, group["kind"])
    for index, row in enumerate(group["rows"]):
        draw_row(name, index, row)

    # rail tracks out to the ring's side bars
    for index, row in enumerate(group["rows"]):
        key = (name, index, row["rail"])
        if key in M2:
            bar = M2[key]
            left, right = tile["x"] + tile["tap"] / 2, tile["x"] + tile["inner_width"] + 1.5 * tile["tap"]
            bar["x1"], bar["x2"] = left - 0.15, right + 0.15
            via(1, left, bar["y"])
            via(1, right, bar["y"])


# n-wells, with the vdd well kept 2 um from the qo well (NW.b1)
def well_region(names, grow):
    region = pya.Region()
    for name in names:
        x1, y1, x2, y2 = tile_box(name)
        region.insert(pya.Box(nm(x1 - grow), nm(y1 - grow), nm(x2 + grow), nm(y2 + grow)))
    return region


pmos_tiles = [n for n in tiles if groups[n]["kind"] == "pmos"]
own_wells = [n for n in pmos_tiles if ring_net(n) != "vdd"]
vdd_wells = [n for n in pmos_tiles if ring_net(n) == "vdd"]
well = pya.Region(well_region(vdd_wells, 0.24).bbox()) - well_region(own_wells, 2.24)
well += well_region(vdd_wells, 0.24) + well_region(own_wells, 0.24)
top.shapes(layout.layer(*L_NWELL)).insert(well.merged())

# rings on one net joined across the gaps between them, each to a rail
joined = {name: name for name in list(tiles) + ["vdd", "vss"]}


def root(name):
    while joined[name] != name:
        name = joined[name]
    return name


for upper in tiles:
    for lower in tiles:
        if ring_net(upper) != ring_net(lower):
            continue
        ux1, uy1, ux2, _ = tile_box(upper)
        lx1, _, lx2, ly2 = tile_box(lower)
        a, c = max(ux1, lx1) + 0.5, min(ux2, lx2) - 0.5
        if 0 < uy1 - ly2 < max(BAND_GAPS) + 0.1 and c - a > 1.0:
            t = tiles[lower]["tap"]
            rect(METAL[1], a, ly2 - t / 2, c, uy1 + t / 2)
            joined[root(upper)] = root(lower)
for band in BANDS:
    for left_slot, right_slot in zip(band, band[1:]):
        for left in slot_names(left_slot):
            for right in slot_names(right_slot):
                if ring_net(left) != ring_net(right):
                    continue
                lx1, ly1, lx2, ly2 = tile_box(left)
                rx1, ry1, rx2, ry2 = tile_box(right)
                low, high = max(ly1, ry1) + 1.0, min(ly2, ry2) - 1.0
                if high - low > 1.0:
                    middle = (low + high) / 2
                    rect(METAL[1], lx2 - tiles[left]["tap"] / 2, middle - 0.5,
                         rx1 + tiles[right]["tap"] / 2, middle + 0.5)
                    joined[root(left)] = root(right)

# supply rails on metal2 over the outer bars
for names, net, top_side in (([n for s in BANDS[0] for n in slot_names(s) if ring_net(n) == "vdd"], "vdd", True),
                             ([n for s in BANDS[-1] for n in slot_names(s)], "vss", False)):
    boxes = [tile_box(n) for n in names]
    t = tiles[names[0]]["tap"]
    ry = boxes[0][3] - t / 2 if top_side else boxes[0][1] + t / 2
    x1, x2 = min(b[0] for b in boxes) + 0.5, max(b[2] for b in boxes) - 0.5
    m2_bar(("rail", net), net, ry, x1, x2)
    for bx1, _, bx2, _ in boxes:
        k = bx1 + 0.6
        while k < bx2 - 0.6:
            via(1, k, ry)
            k += 2.0
    label(2, net, (x1 + x2) / 2, ry)
    for name in names:
        joined[root(name)] = net
for name in tiles:
    assert root(name) == ring_net(name) or ring_net(name) not in ("vdd", "vss"), \
        f"{name}: ring joined to no rail"


# routing: metal3 columns and metal4 rows, each checked against the ones already drawn

M3, M4 = [], []


def clear(segments, net, a, lo, hi):
    # a wire of the same net may lie on another, but not half over its vias
    return all((s[0] == net and abs(s[1] - a) < 1e-6) or abs(s[1] - a) >= COLUMN_PITCH
               or s[3] + 0.6 <= lo or s[2] - 0.6 >= hi for s in segments)


def column(net, bars, prefer=None, y_extra=()):
    ys = [M2[k]["y"] for k in bars] + list(y_extra)
    lo, hi = min(ys), max(ys)
    hi = max(hi, lo + 0.3)
    x1 = max(M2[k]["x1"] for k in bars) + 0.15
    x2 = min(M2[k]["x2"] for k in bars) - 0.15
    assert x1 <= x2, f"{net}: no common column over {bars}"
    start = prefer if prefer is not None else (x1 + x2) / 2
    start = min(max(start, x1), x2)
    for step in range(400):
        for x in (start + step * COLUMN_PITCH / 2, start - step * COLUMN_PITCH / 2):
            x = grid(x)
            if x1 - 1e-6 <= x <= x2 + 1e-6 and clear(M3, net, x, lo, hi):
                M3.append((net, x, lo, hi))
                rect(METAL[3], x - WIRE / 2, lo - WIRE / 2, x + WIRE / 2, hi + WIRE / 2)
                for k in bars:
                    via(2, x, M2[k]["y"])
                return x
    raise ValueError(f"{net}: no free column over {bars}")


def bridge(net, ends, prefer):
    lo_x = min(M2[k]["x1"] for k, _ in ends)
    hi_x = max(M2[k]["x2"] for k, _ in ends)
    for step in range(400):
        for yy in (prefer + step * COLUMN_PITCH / 2, prefer - step * COLUMN_PITCH / 2):
            yy = grid(yy)
            if not clear(M4, net, yy, lo_x, hi_x):
                continue
            xs = []
            for key, px in ends:
                xs.append(column(net, [key], prefer=px, y_extra=[yy]))
                via(3, xs[-1], yy)
            M4.append((net, yy, min(xs), max(xs)))
            rect(METAL[4], min(xs) - WIRE / 2, yy - WIRE / 2, max(xs) + WIRE / 2, yy + WIRE / 2)
            return yy, xs
    raise ValueError(f"{net}: no free metal4 row")


def reach(key, x):
    bar = M2[key]
    bar["x1"], bar["x2"] = min(bar["x1"], x - 0.15), max(bar["x2"], x + 0.15)


def bars_of(name, net):
    return sorted(k for k in M2 if k[0] == name and k[2] == net)


def join(net, names):
    keys = [k for name in names for k in bars_of(name, net)]
    return column(net, keys) if len(keys) > 1 else None


# inside the groups
reach(("inputs", 2, "ibcg", "gate"), M2[("inputs", 2, "ibcg")]["x1"] + 0.15)
for name, nets in (("mirror", ["ng"]), ("loads", ["d1", "d2", "c1a", "c1b", "c2a", "c2b"]),
                   ("cascodes", ["vcp"]), ("common_gates", ["p", "n", "gp", "gn"]), ("tail", ["ibgm"]),
                   ("pair", ["vref"]), ("sinks", ["xp", "xn"]), ("inputs", ["ibcg", "p", "n"]),
                   ("output", ["vzo"])):
    for net in nets:
        join(net, [name])

# z kept to one short column
pair_gates = bars_of("pair", "z")
for key in pair_gates:
    reach(key, M2[("common_gates", 0, "z")]["x1"] + 1.0)
z_column = column("z", bars_of("output", "z") + [("common_gates", 0, "z")] + pair_gates)

# transconductor
for key in bars_of("pair", "d2"):
    reach(key, M2[("loads", 0, "d2")]["x1"] + 1.0)
column("d1", bars_of("loads", "d1")[:1] + bars_of("pair", "d1"))
column("d2", bars_of("loads", "d2")[:1] + bars_of("pair", "d2"))
column("tail", bars_of("tail", "tail") + bars_of("pair", "tail"))

# between the groups over metal4
bridge("qo", [(("mirror_cascode", 0, "qo"), None), (("mirror", 0, "qo"), None)], tile_box("mirror")[1] - 1.2)
bridge("p", [(("mirror_cascode", 0, "p"), None), (("common_gates", 0, "p"), None)], tile_box("output")[1] + 3.0)
bridge("ng", [(("mirror", 0, "ng"), None), (("common_gates", 0, "ng"), None)], tile_box("output")[1] + 4.2)
for net in ("gp", "gn"):
    bridge(net, [(("booster_loads", 0, net), None), (("common_gates", 0, net, "gate"), None)],
           tile_box("booster_loads")[1] + 1.0)
bridge("vcp", [(("mirror_cascode", 0, "vcp", "gate"), None), (("cascodes", 0, "vcp", "gate"), None)],
       tile_box("mirror")[1] - 0.6)
for net in ("c1a", "c1b", "c2a", "c2b"):
    near = bars_of("cascodes", net)[0]
    bridge(net, [(near, None), (bars_of("loads", net)[0], None)], M2[near]["y"])
sinks_top = tile_box("sinks")[3]

# xp and xn first: each is one stripe under the middle of a gate bar, where the g1 and g2
# columns would otherwise land
bridge("xp", [(("cascodes", 0, "xp"), None), (("sinks", 0, "xp"), None)], sinks_top + 0.2)
bridge("xn", [(("cascodes", 0, "xn"), None), (("sinks", 0, "xn"), None)], sinks_top - 1.0)
for net, offset in (("g1", 1.4), ("g2", 2.6)):
    join(net, ["sinks"])
    bridge(net, [(bars_of("cascodes", net)[0], None), (bars_of("sinks", net)[0], None)], sinks_top + offset)
bridge("p", [(("common_gates", 0, "p"), None), (("inputs", 0, "p"), None)], sinks_top - 2.2)
bridge("n", [(("common_gates", 0, "n"), None), (("inputs", 0, "n"), None)], sinks_top - 3.4)

# ports on metal3 and metal4
for net in ("xp", "xn", "p", "n"):
    segment = next(s for s in M4 if s[0] == net)
    label(4, net, (segment[2] + segment[3]) / 2, segment[1])
for net, key in (("vcp", ("cascodes", 0, "vcp", "gate")), ("vlg", ("booster_loads", 0, "vlg", "gate")),
                 ("vzo", ("output", 0, "vzo", "gate")), ("ibcg", ("inputs", 0, "ibcg", "gate")),
                 ("ibgm", ("tail", 0, "ibgm", "gate")), ("vref", ("pair", 0, "vref", "gate"))):
    x = column(net, [key], prefer=M2[key]["x2"] - 0.3)
    label(3, net, x, M2[key]["y"])
label(3, "z", z_column, M2[("pair", 0, "z", "gate")]["y"])

# single-stripe tracks grow to the metal2 minimum area
for bar in M2.values():
    if bar["x2"] - bar["x1"] < 0.6:
        bar["x1"], bar["x2"] = (bar["x1"] + bar["x2"]) / 2 - 0.3, (bar["x1"] + bar["x2"]) / 2 + 0.3
    rect(METAL[2], bar["x1"], bar["y"] - WIRE / 2, bar["x2"], bar["y"] + WIRE / 2)

# reached tracks must not run into another net's
bars = list(M2.values())
for i, a in enumerate(bars):
    for b in bars[i + 1:]:
        if a["net"] != b["net"] and abs(a["y"] - b["y"]) < WIRE + 0.21 \
                and a["x1"] < b["x2"] + 0.21 and b["x1"] < a["x2"] + 0.21:
            raise ValueError(f"metal2 of {a['net']} and {b['net']} meet at y = {a['y']:.2f}")

output = os.environ.get("CDTA_GDS", "build/layout/cdta.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"cdta: {cell_width:.2f} x {cell_height:.2f} um, {output}")
