#!/usr/bin/env python3
# DTC layout

import argparse
import os
import re
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path[:0] = [KIT + "/libs.tech/klayout/python",
                KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db
import klayout.lay as lay
import sg13g2_pycell_lib  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "dtc.spice")
GDS = os.path.join(ROOT, "build", "gds", "dtc.gds")
PNG = os.path.join(ROOT, "doc", "dtc_layout.png")
LAYER_PROPERTIES = KIT + "/libs.tech/klayout/tech/sg13g2.lyp"

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

GRID = 0.005
COLUMN = 0.5       # Metal2 column pitch
TRACK = 0.5        # track slot pitch, Metal3 and Metal4 slots alternate
WIRE = 0.2
PAD = 0.29         # 0.05 around a 0.19 via
VIA = 0.19
RAIL_GAP = 1.0     # diffusion edge to rail edge
TRACK_BASE = -2.5  # tracks run over both rows and rails, so the columns stay short
PMOS_Y = 7.0       # nwell 0.31 um from the tallest nmos, gate pads 0.25 um apart
TOP_REACH = 4.5    # tracks also run over the pmos row
CHAIN_OFFSET = 2.5 # output gate of a chain cell, beside its input gate

# Left to right: bias, start, clear and idle gates, the high code latches, the chain,
# then the low code latches and the fine stage. Each mux stands halfway between its
# two inputs, so that every tap reaches the tree's root through the same length of
# wire; a mux at the end of its inputs made the taps from 8 to 15 up to 120 ps early.
ORDER = ["xmsw", "xmpd", "xmpo", "xmpm", "xmnd", "xmpf", "xmnf", "xs0", "xs1", "xcp", "xcn", "xi0", "xip", "xin",
         "xl7", "xl6", "xl5", "xl4",
         "xc0", "xm0", "xc1", "xm8", "xc2", "xm1", "xc3", "xm12",
         "xc4", "xm2", "xc5", "xm9", "xc6", "xm3", "xc7", "xm14", "xtp", "xtn", "xdp", "xdn",
         "xc8", "xm4", "xc9", "xm10", "xc10", "xm5", "xc11", "xm13",
         "xc12", "xm6", "xc13", "xm11", "xc14", "xm7", "xc15", "xrp", "xrn", "xrbp", "xrbn",
         "xl3", "xl2", "xl1", "xl0", "xfp", "xfn", "xfs", "xop", "xon"]

# Long nets that switch run on Metal4 between the Metal3 tracks, 1 um apart,
# to keep their coupling off the select lines and the idle flag.
UPPER = ["idle", "idle_n", "sel4", "sel4_n", "sel5", "sel5_n", "sel6", "sel6_n",
         "sel7", "sel7_n", "tap15_return"]

# nets that switch the opposite way at the same time, kept off neighbouring tracks
APART = [("idle", "tap15_return"), ("idle", "idle_n"), ("idle_n", "tap15_return")]

# slots of the chain's mid and tap nets from the middle track, and the slots kept
# clear beside them along the chain
CHAIN_MID = -4
CHAIN_TAP = (4, 6)
CHAIN_KEEP_CLEAR = (-6, -5, -3, 3, 5, 7, 8)
CHAIN_EXTRA = 5

# fine bits in unit order, centred on the middle unit
FINE_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
FINE_UNITS = {0: [0], 1: [1, 2], 2: [3, 4, 5, 6], 3: list(range(7, 15))}

# each fine unit beside its own switch, after the output drive
for bit in FINE_ORDER:
    unit = FINE_UNITS[bit].pop(0)
    ORDER += ["xw%d" % unit, "xk%d" % unit]


def snap(value):
    return round(value / GRID) * GRID


# read and flatten the schematic

def read_schematic(path):
    subcircuits, current = {}, None
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = {
                "ports": [w for w in words[2:] if "=" not in w],
                "params": dict(w.split("=") for w in words[2:] if "=" in w),
                "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)

    def value(text, params):
        text = text.strip("{}")
        for name, number in params.items():
            text = re.sub(r"\b%s\b" % name, "(%s)" % number, text)
        text = re.sub(r"([0-9.]+)u\b", r"(\1)", text)
        return float(eval(text, {"__builtins__": {}}))

    devices = []

    def expand(name, prefix, nets, params):
        subcircuit = subcircuits[name]
        local = dict(subcircuit["params"], **params)
        mapping = dict(zip(subcircuit["ports"], nets))

        def net(n):
            return mapping.get(n, prefix + n)

        for words in subcircuit["lines"]:
            pins = [w for w in words[1:] if "=" not in w]
            args = dict(w.split("=") for w in words[1:] if "=" in w)
            name, model = prefix + words[0], pins[-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices.append({
                    "name": name, "kind": model[-4], "d": net(pins[0]), "g": net(pins[1]),
                    "s": net(pins[2]), "w": value(args["w"], local),
                    "l": value(args["l"], local), "ng": int(round(value(args["ng"], local)))})
            elif model == "cap_cmim":
                devices.append({"name": name, "kind": "c", "top": net(pins[0]),
                                "bottom": net(pins[1]), "w": value(args["w"], local)})
            else:
                sizes = {k: str(value(v, local)) for k, v in args.items()}
                expand(model, name + "/", [net(p) for p in pins[:-1]], sizes)

    expand("dtc", "", subcircuits["dtc"]["ports"], {})
    return subcircuits["dtc"]["ports"], devices


# drawing primitives

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dtc")
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.DCplxTrans(1.0, 0.0, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        return [s.dbox for s in cell.shapes(index).each()] if index is not None else []

    def via(self, lower, cut, upper, x, y):
        self.square(lower, x, y, PAD)
        self.square(cut, x, y, VIA)
        self.square(upper, x, y, PAD)


def mos_params(device):
    return {"w": "%gu" % device["w"], "l": "%gu" % device["l"], "ng": str(device["ng"])}


# transistor with its far strap toward the rail, near strap and gate toward the channel

def draw_transistor(drawing, device, x0, column_of, row_y, rail):
    cell = drawing.pcell("nmos" if device["kind"] == "n" else "pmos", mos_params(device))
    mirror = device["kind"] == "p"
    sign = -1.0 if mirror else 1.0

    def y(local):
        return row_y + sign * local

    drawing.place(cell, x0, row_y, mirror)
    width = device["w"] / device["ng"]
    stripes = sorted({round(b.center().x, 3) for b in drawing.boxes(cell, "Metal1")})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in drawing.boxes(cell, "GatPoly")})
    far, near = (device["d"], device["s"]) if device["d"] == rail else (device["s"], device["d"])
    far_x = [x0 + s for s in stripes[0::2]]
    near_x = [x0 + s for s in stripes[1::2]]
    far_column = column_of[far] if far != rail else None
    gate_column, near_column = column_of[device["g"]], column_of[near]
    pins = []

    # far side, tied to the rail or led to a column
    reach = -RAIL_GAP if far == rail else -0.6
    for sx in far_x:
        drawing.box("Metal1", sx - 0.08, y(0.0), sx + 0.08, y(reach))
    strap = far_x + ([far_column] if far_column is not None else [])
    drawing.box("Metal1", min(strap) - 0.08, y(-0.6), max(strap) + 0.08, y(-0.3))
    if far_column is not None:
        drawing.via("Metal1", "Via1", "Metal2", far_column, y(-0.45))
        pins.append((far, far_column, y(-0.45)))

    # near side
    for sx in near_x:
        drawing.box("Metal1", sx - 0.08, y(width), sx + 0.08, y(width + 0.6))
    strap = near_x + [near_column]
    drawing.box("Metal1", min(strap) - 0.08, y(width + 0.3), max(strap) + 0.08, y(width + 0.6))
    drawing.via("Metal1", "Via1", "Metal2", near_column, y(width + 0.45))
    pins.append((near, near_column, y(width + 0.45)))

    # gate bar and its contact
    for left, right in gates:
        drawing.box("GatPoly", x0 + left, y(width + 0.18), x0 + right, y(width + 1.15))
    drawing.box("GatPoly", min(x0 + gates[0][0], gate_column - 0.15), y(width + 0.85),
                max(x0 + gates[-1][1], gate_column + 0.15), y(width + 1.15))
    drawing.square("Cont", gate_column, y(width + 1.0), 0.16)
    drawing.square("Metal1", gate_column, y(width + 1.0), 0.32)
    drawing.via("Metal1", "Via1", "Metal2", gate_column, y(width + 1.0))
    pins.append((device["g"], gate_column, y(width + 1.0)))
    return pins


# MIM unit above the pmos row, with its top plate led down to a Metal5 island
# and both plates dropped to Metal2 columns

def draw_capacitor(drawing, device, top_x, bottom_x, y0):
    side = device["w"]
    x0 = top_x - side / 2
    cell = drawing.pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side})
    drawing.place(cell, x0, y0)
    island = y0 - 2.02

    # lead the top plate down on TopMetal1, covering the whole plate, which is narrower than TM1.a
    plate_top = max(b.top for b in drawing.boxes(cell, "TopMetal1"))
    drawing.box("TopMetal1", top_x - 0.82, y0 + plate_top, top_x + 0.82, island - 0.82)
    drawing.box("Metal5", top_x - 0.82, island - 0.82, top_x + 0.82, island + 0.82)
    drawing.square("TopVia1", top_x, island, 0.42)
    rim = y0 + side / 2
    for x, y in ((top_x, island), (bottom_x, rim)):
        drawing.via("Metal4", "Via4", "Metal5", x, y)
        drawing.via("Metal3", "Via3", "Metal4", x, y)
        drawing.via("Metal2", "Via2", "Metal3", x, y)
        drawing.square("Metal3", x, y, 0.4)
        drawing.square("Metal4", x, y, 0.4)
    return [(device["top"], top_x, island), (device["bottom"], bottom_x, rim)]


# left-edge track assignment over {net: [left, right]}: Metal3 on even slots,
# the long switching nets on Metal4 on odd slots, each net on the free slot
# nearest to the mean height of its pins

def density(events):
    active, most = [], 0
    for _, (left, right) in events:
        active = [end for end in active if end + 2 * TRACK > left] + [right]
        most = max(most, len(active))
    return most


def chain_net(net):
    """Slot offset from the middle track for the chain's own nets, else None."""
    match = re.match(r"(?:xc(\d+)/mid|tap(\d+))$", net)
    if not match:
        return None
    if match.group(1) is not None:
        return CHAIN_MID
    return CHAIN_TAP[int(match.group(2)) % 2]


def assign_tracks(spans, heights):
    events = sorted(spans.items(), key=lambda item: (item[1][0], item[0]))
    lower = [e for e in events if e[0] not in UPPER and chain_net(e[0]) is None]
    upper = [e for e in events if e[0] in UPPER]
    count = 2 * max(density(lower) + 1, density(upper) + 2) + 1 + 2 * CHAIN_EXTRA

    # nbias runs between vss and vdd, so no edge couples into the starved chain
    middle = 2 * (count // 4)
    track = {"vss": middle - 2, "nbias": middle, "vdd": middle + 2}
    ends = [None] * count
    for k in list(track.values()) + [middle - 1, middle + 1]:
        ends[k] = float("inf")

    # Every chain cell's mid and tap take the same slots, with only supplies or
    # empty slots beside them along the chain, so each cell sees the same coupling.
    chain_end = max(right for net, (left, right) in spans.items() if chain_net(net) is not None)
    for net, _ in events:
        if chain_net(net) is not None:
            track[net] = middle + chain_net(net)
    for offset in CHAIN_KEEP_CLEAR:
        ends[middle + offset] = chain_end
    for offset in set(CHAIN_TAP + (CHAIN_MID,)):
        ends[middle + offset] = float("inf")

    for net, (left, right) in lower + upper:
        if net in track:
            continue
        parity = 1 if net in UPPER else 0
        free = [k for k in range(parity, count, 2) if ends[k] is None or left >= ends[k] + 2 * TRACK]
        apart = [track[other] for pair in APART if net in pair for other in pair
                 if other != net and other in track]
        free = [k for k in free if all(abs(k - a) > 2 for a in apart)] or free
        best = min(free, key=lambda k: (abs(TRACK_BASE + k * TRACK - heights[net]), k))
        ends[best] = right
        track[net] = best
    return track, count


def signal_nets(device):
    rail = "vss" if device["kind"] == "n" else "vdd"
    far, near = (device["d"], device["s"]) if device["d"] == rail else (device["s"], device["d"])
    nets = ([far] if far != rail else []) + [device["g"], near]
    return [n for k, n in enumerate(nets) if n not in nets[:k]]


def pin_rows(device):
    rail = "vss" if device["kind"] == "n" else "vdd"
    nets = {device["d"], device["g"], device["s"]} - {rail}
    return [(net, device["kind"]) for net in nets]


def rim_column(capacitor):
    """Column count from the top plate's column to one over the bottom plate's rim."""
    return int(-(-(capacitor["w"] / 2 + 0.15) // COLUMN))


def rank(device):
    head = device["name"].split("/")[0]
    return ORDER.index(head)


def main():
    parser = argparse.ArgumentParser(description="Draw the DTC from the kit's parameterised cells.")
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--png", action="store_true", help="also draw " + os.path.relpath(PNG, ROOT))
    args = parser.parse_args()
    ports, devices = read_schematic(args.schematic)
    transistors = [d for d in devices if d["kind"] in "np"]
    capacitors = [d for d in devices if d["kind"] == "c"]
    print("dtc: read %d transistors and %d capacitors" % (len(transistors), len(capacitors)))
    drawing = Drawing()

    # place slots left to right, each net of a slot on its own Metal2 column
    cursor = {"n": 0.0, "p": 0.0}
    last_column = [-COLUMN / 2]
    slots, rail_taps, placements = [], {"n": [], "p": []}, []

    def take(rows, count, body):
        start = snap(max([cursor[row] for row in rows] + [last_column[0] + COLUMN / 2]))
        columns = [start + COLUMN / 2 + k * COLUMN for k in range(count)]
        last_column[0] = columns[-1]
        for row in rows:
            cursor[row] = max(start + body, columns[-1] + COLUMN / 2) + 0.6
        return start, columns

    # an nmos and a pmos of one gate that share two nets share their columns
    ordered = sorted(devices, key=rank)
    groups, partner = [], {}
    for device in ordered:
        if device["name"] in partner:
            continue
        group = [device]
        if device["kind"] in "np":
            parent = device["name"].rpartition("/")[0]
            for other in ordered:
                if (other["kind"] in "np" and other["kind"] != device["kind"]
                        and other["name"] not in partner and other is not device
                        and other["name"].rpartition("/")[0] == parent
                        and len(set(signal_nets(device)) & set(signal_nets(other))) >= 2):
                    group.append(other)
                    partner[other["name"]] = device["name"]
                    break
        partner[device["name"]] = device["name"]
        groups.append(group)

    # A chain cell's two gates sit side by side and share the mid column, so
    # the chain's slow node needs one column between its inverters. The reset
    # pmos stands in a slot of its own and adds a second.
    offsets = {}
    for group in list(groups):
        head = group[0]["name"]
        if re.match(r"xc\d+/xm[pn]$", head):
            cell = head.rpartition("/")[0]
            output = next(g for g in groups if g[0]["name"] in (cell + "/xop", cell + "/xon"))
            groups.remove(output)
            group += output
            offsets.update({m["name"]: 0.0 for m in group[:2]})
            offsets.update({m["name"]: CHAIN_OFFSET for m in output})

    since_tap = {"n": 0, "p": 0}
    column_nets = []
    for group in groups:
        device = group[0]
        if device["kind"] == "c" and "/" in device["name"]:
            columns = take([], rim_column(device) + 1, 0.0)[1]
            placements.append((device, columns[0], columns[-1]))
            continue
        if device["kind"] == "c":
            columns = take([], 7, 0.0)[1]
            placements.append((device, columns[0], columns[rim_column(device)]))
            continue
        nets = []
        for member in sorted(group, key=lambda m: (offsets.get(m["name"], 0.0), m["kind"])):
            nets += [n for n in signal_nets(member) if n not in nets]

        # keep an empty column each side of mid, against the Miller coupling
        if group[0]["name"] in offsets:
            nets = nets[:2] + [None, nets[2], None] + nets[3:]
        cells = [drawing.pcell("nmos" if m["kind"] == "n" else "pmos", mos_params(m)) for m in group]
        body = max(offsets.get(m["name"], 0.0) + c.dbbox().width() for m, c in zip(group, cells)) + 0.4
        start, columns = take([m["kind"] for m in group], len(nets), body)
        column_of = {net: x for net, x in zip(nets, columns) if net is not None}
        column_nets += list(column_of.items())
        for member, cell in zip(group, cells):
            if member["name"] in offsets:
                slots.append((member, start + offsets[member["name"]], column_of))
            else:
                slots.append((member, start - cell.dbbox().left + 0.2, column_of))
        for row in sorted({m["kind"] for m in group}):
            since_tap[row] += 1
            if since_tap[row] >= 6:
                since_tap[row] = 0
                rail_taps[row].append(take([row], 1, 0.6)[1][0])

    column_nets += [("vss", x) for x in rail_taps["n"]] + [("vdd", x) for x in rail_taps["p"]]
    spans = {}

    def reach(net, x):
        span = spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    for net, x in column_nets:
        reach(net, x)

    for unit, top_x, bottom_x in placements:
        reach(unit["top"], top_x)
        reach(unit["bottom"], bottom_x)
    for net in ports:
        spans.setdefault(net, [0.0, 0.0])
    for span in spans.values():
        span[1] = max(span[1], span[0] + 0.8)

    # Pad every chain tap's track to the longest one's length, because the odd taps
    # run back to their mux and would otherwise carry more wire than the even ones.
    taps = [net for net in spans if net.startswith("tap") and chain_net(net) is not None]
    longest = max(spans[net][1] - spans[net][0] for net in taps)
    for net in taps:
        spans[net][1] = spans[net][0] + longest

    # set the pmos row from the track count, then the height each net prefers
    heights = {}
    for net in spans:
        heights[net] = []
    for device, _, columns in slots:
        for net, row in pin_rows(device):
            heights[net].append(row)
    for unit, _, _ in placements:
        heights[unit["top"]].append("p")
    density_count = assign_tracks(spans, {n: 0.0 for n in spans})[1]
    pmos_y = max(PMOS_Y, TRACK_BASE + (density_count - 1) * TRACK - TOP_REACH)
    heights = {net: (sum(pmos_y if r == "p" else 1.0 for r in rows) / len(rows) if rows else 3.5)
               for net, rows in heights.items()}
    track, count = assign_tracks(spans, heights)
    track_y = {net: TRACK_BASE + index * TRACK for net, index in track.items()}
    print("dtc: %d nets on %d tracks" % (len(spans), count))

    # devices
    pins = []
    for device, x0, columns in slots:
        if device["kind"] == "n":
            pins += draw_transistor(drawing, device, x0, columns, 0.0, "vss")
        else:
            pins += draw_transistor(drawing, device, x0, columns, pmos_y, "vdd")

    # rails with their taps, and one nwell over the pmos row
    right = max(cursor.values()) + 1.0
    vss_rail = (-RAIL_GAP - 0.8, -RAIL_GAP)
    vdd_rail = (pmos_y + RAIL_GAP, pmos_y + RAIL_GAP + 1.2)
    drawing.box("Metal1", -0.5, vss_rail[0], right, vss_rail[1])
    drawing.box("Metal1", -0.5, vdd_rail[0], right, vdd_rail[1])
    for x in rail_taps["n"]:
        drawing.via("Metal1", "Via1", "Metal2", x, sum(vss_rail) / 2)
        pins.append(("vss", x, sum(vss_rail) / 2))
    for x in rail_taps["p"]:
        drawing.via("Metal1", "Via1", "Metal2", x, sum(vdd_rail) / 2)
        pins.append(("vdd", x, sum(vdd_rail) / 2))
    ptap = drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
    ntap = drawing.pcell("ntap1", {"w": "1u", "l": "1u"})
    # stop where a tap's own well, 0.24 um round its metal, would pass the row's
    x = 0.0
    while x + 1.24 < right:
        drawing.place(ptap, x, vss_rail[0] + 0.01)
        drawing.place(ntap, x, vdd_rail[0] + 0.1)
        x += 4.0
    drawing.box("NWell", -0.5, pmos_y - 3.6, right, vdd_rail[1] + 0.6)

    # capacitors above the pmos row, islands clear of the last track
    cap_y = snap(max(pmos_y + 4.0, TRACK_BASE + (count - 1) * TRACK + 2.8))
    for unit, top_x, bottom_x in placements:
        pins += draw_capacitor(drawing, unit, top_x, bottom_x, cap_y)

    # columns and tracks
    for net, x, y in pins:
        ty = track_y[net]
        if abs(ty - y) < 0.8:
            # a short column is drawn pad wide, to avoid notches and a small area
            low, high = min(y, ty), max(y, ty)
            grow = max(0.0, 0.6 - (high - low)) / 2
            drawing.box("Metal2", x - PAD / 2, low - grow - PAD / 2, x + PAD / 2, high + grow + PAD / 2)
        else:
            drawing.box("Metal2", x - WIRE / 2, y, x + WIRE / 2, ty)
        drawing.via("Metal2", "Via2", "Metal3", x, ty)
        if net in UPPER:
            drawing.via("Metal3", "Via3", "Metal4", x, ty)
            drawing.box("Metal3", x - 0.275, ty - PAD / 2, x + 0.275, ty + PAD / 2)
    for net, (left, right_end) in spans.items():
        ty = track_y[net]
        layer = "Metal4" if net in UPPER else "Metal3"
        drawing.box(layer, left - PAD / 2, ty - WIRE / 2, right_end + PAD / 2, ty + WIRE / 2)

    # port labels at the left end of their tracks
    for net in ports:
        left, ty = spans[net][0], track_y[net]
        drawing.square("Metal3.pin", left, ty, WIRE)
        drawing.top.shapes(drawing.layers["Metal3.text"]).insert(db.DText(net, snap(left), snap(ty)))

    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    drawing.layout.write(args.gds)
    box = drawing.top.dbbox()
    print("dtc: %.1f um x %.1f um, %.0f um2, written to %s" %
          (box.width(), box.height(), box.width() * box.height(), os.path.relpath(args.gds, ROOT)))
    if args.png:
        draw_png(args.gds, box)


def draw_png(gds, box):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(PNG, 1600, int(1600 * (box.height() + 4) / (box.width() + 4)) + 40)
    print("dtc: picture written to %s" % os.path.relpath(PNG, ROOT))


if __name__ == "__main__":
    main()
