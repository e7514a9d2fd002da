import math
import os
import sys
from pathlib import Path

import klayout.db as db

import netlist

SCHEMATICS = [Path(__file__).resolve().parents[1] / "design" / name
              for name in ("mgtr_gm.spice", "cmfb_dda.spice")]

try:
    DEVICES = netlist.flatten(SCHEMATICS, "mgtr_gm")
except netlist.NetlistError as error:
    sys.exit(f"mgtr_gm: {error}")

# floorplan, bottom row first, units from left to right
# a device's fingers (a resistor's parallel strips) are shared out over its units in
# order, as evenly as they go; "~name" is a dummy against a unit of name
# a resistor has its first node at the lower end, and its second there when written "-name"
# a row whose names read the same both ways is drawn mirrored about its middle
# the capacitors stand in one row above all of these
DDA_NFET = ["xcmfb.xnr", "xcmfb.xnro", "xcmfb.xns"]
LOADS = ["~xml1", "xml1", "xml2", "xml2", "xml1", "~xml1"]
LOADS_SWAPPED = ["~xml2", "xml2", "xml1", "xml1", "xml2", "~xml2"]
ROWS = [
    ("nfet", DDA_NFET + ["xcmfb.xt1p", "xcmfb.xt2p", "xcmfb.xt2n", "xcmfb.xt1n"] + DDA_NFET[::-1]),
    ("nfet", ["xcmfb.xnrx"] + DDA_NFET + ["xcmfb.xnsw"] + DDA_NFET[::-1] + ["xcmfb.xnsx"]),
    ("nfet", ["~xcmfb.xm1p", "xcmfb.xm1p", "xcmfb.xm2p", "xcmfb.xm1n", "xcmfb.xm2n", "~xcmfb.xm2n",
              "xnref", "xskp", "xskn", "xcr", "xsr", "~xst1", "xst1", "xct1", "xct2", "xst2", "~xst2"]),
    ("res", ["xcmfb.xrdgp", "xri1", "~xrdp", "-xrdp", "-xrdn", "-xrdn", "-xrdp", "~xrdp", "xri2",
             "xcmfb.xrdgn", "xrr", "xcmfb.xr3"]),
    ("nfet", ["xmtail", "~xmt1", "xmt1", "xmt2", "xmt2", "xmt1", "~xmt1", "xmtail", "xtr", "xmr"]),
    ("nfet", ["xmtail", "~xmt2", "xmt2", "xmt1", "xmt1", "xmt2", "~xmt2", "xmtail"]),
    ("res", ["xrsp", "xrsn", "xrgp", "-xrgn"]),
    ("pfet", LOADS),
    ("pfet", LOADS_SWAPPED),
    ("pfet", LOADS),
    ("pfet", LOADS_SWAPPED),
    ("pfet", ["xpct", "xpd", "xpm", "xpmr", "xcmfb.xm3"]),
    ("pfet", ["xcmfb.xp2n", "xcmfb.xp1", "xcmfb.xp2", "xcmfb.xp1o", "xcmfb.xp2w", "xcmfb.xp1o",
              "xcmfb.xp2", "xcmfb.xp1", "xcmfb.xp2n"]),
    ("pfet", ["xcmfb.xp2n", "xcmfb.xp2", "xcmfb.xp1", "xcmfb.xp1n", "xcmfb.xp1n", "xcmfb.xp1",
              "xcmfb.xp2", "xcmfb.xp2n"]),
    ("pfet", ["xcmfb.xp2n", "xcmfb.xp1", "xcmfb.xp2", "xcmfb.xp1o", "xcmfb.xp1n", "xcmfb.xp1n",
              "xcmfb.xp1o", "xcmfb.xp2", "xcmfb.xp1", "xcmfb.xp2n"]),
    ("res", ["-xrlp", "-xrln", "-xrln", "-xrlp", "xrtg"]),
]

PORTS = ["inp", "inn", "outp", "outn", "vctl", "vfb", "vint", "vbn", "vbp", "vcm", "vdd", "vss"]
PROBED = ["vct", "tail", "sp", "sn", "smr", "vtg", "tgm", "vls", "g1", "g2", "gcm"]
# body of each kind: the row's taps, and the substrate under the resistors
BODY = {"nfet": "vss", "pfet": "vdd", "res": "vss"}
WIDE = {"vdd": 1.0, "vss": 1.0, "tail": 0.6, "outp": 0.6, "outn": 0.6, "sp": 0.6, "sn": 0.6,
        "lp": 0.6, "ln": 0.6}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "m3_text": (70, 5), "polyres": (66, 13), "rpm": (86, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}

# rules and pitches (nm)
GRID = 5
CONTACT = 170
CONTACT_SPACE = 170
MCON_SPACE = 190
CONTACT_TO_GATE = 60
END_DIFF = CONTACT_TO_GATE + CONTACT + 60
ISLAND_SPACE = 300
PAD = 330
PAD_GAP = 160
POLY_SPACE = 210
LVTN = 180
ENDCAP = 130
STRAP = 260
TRACK = 300
TRACK_SPACE = 300
TRACK_CLEARANCE = 400
TRACK_TOP = 100
TRUNK = 400
TRUNK_SPACE = 300
TAP_HEIGHT = 410
TAP_GAP = 300
TAP_OUT = 600
IMPLANT = 150
NWELL = 400
RES_HEAD = 2080
RES_CONTACT = 2000
RES_CONTACT_WIDTH = 190
RES_CONTACT_SPACE = 510
RES_SPACE = 500
RES_MARGIN = 460
RES_LONGEST = 5000
RES_SHORTEST = 510
LENGTHENED = set()
WIDEST_STRAP = 2900
CHANNEL_GAP = 600
CAP_ENCLOSURE = 200
CAP_SPACE = 2000
CAP_CLEARANCE = 1400
CAP_CUT = 200
CAP_CUT_SPACE = 800
CAP_CUT_MARGIN = 300
LANDING = 600
LANDING_RISE = 700


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred; at least one."""
        columns = max(1, (x1 - x0 - size) // (size + space) + 1)
        rows = max(1, (y1 - y0 - size) // (size + space) + 1)
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))


def track_width(net):
    return nm(WIDE[net]) if net in WIDE else TRACK


def ordered(net):
    """Sort key that puts the dda's inner nets (xcmfb.d1) among the core's by their own names."""
    return net.rsplit(".", 1)[-1], net


def parse(token, kind):
    name = token.removeprefix("~").removeprefix("-")
    if name not in DEVICES:
        sys.exit(f"ROWS: {token}: the schematic has no device {name}")
    if DEVICES[name].kind != kind:
        sys.exit(f"ROWS: {token}: a {DEVICES[name].model} in a {kind} row")
    turned = token.startswith("-")
    if turned and kind != "res":
        sys.exit(f"ROWS: {token}: only a resistor can be turned")
    return {"name": name, "dummy": token.startswith("~"), "turned": turned}


def resistor_ends(unit):
    """Nets at the lower and the upper end of a resistor unit."""
    first, second, _ = DEVICES[unit["name"]].nets
    return (second, first) if unit["turned"] else (first, second)


def unit_counts():
    """Fingers (parallel strips) of every unit, in ROWS order: as even as can be, the
    first units taking one more where the count does not divide."""
    units = {}
    for row, (kind, tokens) in enumerate(ROWS):
        for index, token in enumerate(tokens):
            unit = parse(token, kind)
            if not unit["dummy"]:
                units.setdefault(unit["name"], []).append((row, index))
    counts = {}
    for name, device in DEVICES.items():
        if device.kind == "cap":
            continue
        places = units.get(name, [])
        if not places:
            sys.exit(f"{name}: the schematic has it, but no row of ROWS places it")
        total = device.count
        if len(places) > total:
            sys.exit(f"{name}: {total} fingers do not share out over {len(places)} units in ROWS")
        share, rest = divmod(total, len(places))
        for number, place in enumerate(places):
            counts[place] = share + (number < rest)
    return counts


class Finger:
    def __init__(self, device, model, gate, left, right, width, length, dummy=None):
        self.device, self.model, self.gate = device, model, gate
        self.left, self.right = left, right
        self.width, self.length = width, length
        self.dummy = dummy

    def flipped(self):
        side = {"lead": "trail", "trail": "lead"}.get(self.dummy)
        return Finger(self.device, self.model, self.gate, self.right, self.left, self.width,
                      self.length, side)


def orient(units, index, groups):
    """Fingers of one unit; an odd unit turns to share a diffusion with a neighbour."""
    unit = units[index]
    device = DEVICES[unit["name"]]
    drain, gate, source, _ = device.nets
    count = unit["count"]
    width, length = nm(device.w), nm(device.l)
    start = source
    if count % 2:
        previous = groups[-1][-1] if groups and groups[-1] else None
        following = units[index + 1] if index + 1 < len(units) else None
        if previous and previous.right in (drain, source) and previous.width == width:
            start = previous.right
        elif following and not following["dummy"]:
            other = DEVICES[following["name"]]
            if nm(other.w) == width and source in (other.nets[0], other.nets[2]):
                start = drain
    nets = [start, drain if start == source else source]
    return [Finger(unit["name"], device.model, gate, nets[i % 2], nets[(i + 1) % 2], width,
                   length) for i in range(count)]


def build_groups(units):
    groups = []
    for index, unit in enumerate(units):
        groups.append(None if unit["dummy"] else orient(units, index, groups))
    for index, unit in enumerate(units):
        if groups[index] is not None:
            continue
        before = groups[index - 1] if index > 0 else None
        after = groups[index + 1] if index + 1 < len(groups) else None
        if before and before[-1].device == unit["name"]:
            other, net, side = before[-1], before[-1].right, "trail"
        elif after and after[0].device == unit["name"]:
            other, net, side = after[0], after[0].left, "lead"
        else:
            sys.exit(f"~{unit['name']}: a dummy must stand against its device")
        groups[index] = [Finger("dummy", other.model, net, net, net, other.width,
                                other.length, side)]
    return groups


def finger_sequence(units):
    names = [(unit["name"], unit["dummy"]) for unit in units]
    if len(units) > 1 and names == names[::-1]:
        half = (len(units) + 1) // 2
        mirror = build_groups(units[half:][::-1])
        groups = build_groups(units[:half]) + [
            [finger.flipped() for finger in reversed(group)] for group in reversed(mirror)]
    else:
        groups = build_groups(units)
    return [finger for group in groups for finger in group]


class Row:
    """Devices of one row in its own frame, y = 0 at the bottom of the diffusion.

    sd holds (x, net, diffusion width) of each source and drain; gates holds [x, net, x of
    the diffusion end that a dummy's gate is tied to, finger width]; strips holds the
    resistors.
    """

    def __init__(self, kind, tokens, counts, row):
        self.kind = kind
        units = [parse(token, kind) for token in tokens]
        for index, unit in enumerate(units):
            unit["count"] = counts.get((row, index))
        self.body = BODY[kind]
        self.sd, self.gates, self.strips, self.shapes, self.lvt = [], [], [], [], []
        self.devices = []
        if kind == "res":
            self.place_resistors(units)
        else:
            fingers = finger_sequence(units)
            self.place_transistors(fingers)
            self.devices = [finger.device for finger in fingers]

    def place_transistors(self, fingers):
        self.top = max(finger.width for finger in fingers)
        self.pad_top = self.top + PAD_GAP + PAD
        x = 0
        previous = None
        for finger in fingers:
            pad = max(finger.length, PAD)
            lvt = finger.model.endswith("lvt")
            new_island = (previous is None or previous.right != finger.left
                          or previous.width != finger.width or finger.dummy == "lead"
                          or previous.dummy == "trail")
            if new_island:
                if previous:
                    self.close_island(x, previous, island)
                    x += END_DIFF + ISLAND_SPACE
                island = x
                self.sd.append((x + END_DIFF // 2, finger.left, finger.width))
                x += END_DIFF
            else:
                previous_pad = max(previous.length, PAD)
                gap = max(2 * CONTACT_TO_GATE + CONTACT, (previous_pad + pad) // 2
                          + POLY_SPACE - (previous.length + finger.length) // 2)
                if previous.model.endswith("lvt") != lvt:
                    gap = max(gap, 2 * LVTN)
                gap = -(-gap // (2 * GRID)) * 2 * GRID
                self.sd.append((x + gap // 2, finger.left, finger.width))
                x += gap
            centre = x + finger.length // 2
            self.shapes.append(("poly", x, -ENDCAP, x + finger.length, self.top + PAD_GAP))
            self.shapes.append(("poly", centre - pad // 2, self.top + PAD_GAP,
                                centre + pad - pad // 2, self.pad_top))
            tie = island + END_DIFF // 2 if finger.dummy == "lead" else None
            self.gates.append([centre, finger.gate, tie, finger.width])
            if lvt:
                self.lvt.append((x - LVTN, x + finger.length + LVTN, finger.width))
            x += finger.length
            previous = finger
        self.close_island(x, previous, island)
        self.right = x + END_DIFF

    def close_island(self, x, previous, island):
        self.sd.append((x + END_DIFF // 2, previous.right, previous.width))
        self.shapes.append(("diff", island, 0, x + END_DIFF, previous.width))
        if previous.dummy == "trail":
            self.gates[-1][2] = x + END_DIFF // 2

    def place_resistors(self, units):
        x = RES_MARGIN
        for index, unit in enumerate(units):
            device = DEVICES[unit["name"]]
            lower, upper = resistor_ends(unit)
            segments = -(-nm(device.l) // RES_LONGEST)
            width, length = nm(device.w), snap(nm(device.l) / segments)

            # magic reads a body under 0.35 um long as too narrow, so draw at least that
            if length < RES_SHORTEST:
                LENGTHENED.add(unit["name"])
                length = RES_SHORTEST
            if unit["dummy"]:
                neighbours = [units[i] for i in (index - 1, index + 1)
                              if 0 <= i < len(units) and not units[i]["dummy"]
                              and units[i]["name"] == unit["name"]]
                if not neighbours:
                    sys.exit(f"~{unit['name']}: a dummy must stand against its resistor")
                lower, _ = resistor_ends(neighbours[0])
                x += width // 2
                self.strips.append({"x": x, "width": width, "length": length, "lower": lower,
                                    "upper": lower, "bridge": None, "dummy": True,
                                    "name": "dummy"})
                x += width - width // 2 + RES_SPACE
                continue
            # a long resistor folds into strips in series, joined in li at alternate ends
            for _ in range(unit["count"]):
                for segment in range(segments):
                    last = segment == segments - 1
                    x += width // 2
                    self.strips.append({
                        "x": x, "width": width, "length": length, "dummy": False,
                        "name": unit["name"],
                        "lower": lower if segment == 0 else (upper if last and segment % 2
                                                             else None),
                        "upper": upper if last and segment % 2 == 0 else None,
                        "bridge": None if last else ("upper" if segment % 2 == 0 else "lower"),
                    })
                    x += width - width // 2 + RES_SPACE
        self.right = x - RES_SPACE + RES_MARGIN
        self.top = max(2 * RES_HEAD + strip["length"] for strip in self.strips)
        self.pad_top = self.top


def build(path):
    canvas = Canvas("mgtr_gm")
    for name, device in DEVICES.items():
        body = BODY.get(device.kind)
        if body and device.nets[-1] != body:
            sys.exit(f"{name}: body on {device.nets[-1]}, but a {device.kind} is drawn on {body}")
    counts = unit_counts()
    rows = [Row(kind, tokens, counts, row) for row, (kind, tokens) in enumerate(ROWS)]

    # what was drawn against the schematic
    drawn = {}
    for row in rows:
        for name in row.devices + [strip["name"] for strip in row.strips]:
            drawn[name] = drawn.get(name, 0) + 1
    for name, device in DEVICES.items():
        if device.kind == "res":
            segments = -(-nm(device.l) // RES_LONGEST)
            if drawn.get(name, 0) != device.count * segments:
                sys.exit(f"{name}: {drawn.get(name, 0)} strips drawn for "
                         f"{device.count} x {segments}")
        elif device.kind != "cap" and drawn.get(name, 0) != device.count:
            sys.exit(f"{name}: {drawn.get(name, 0)} fingers drawn for {device.count}")

    # a net is wired where it has more than one terminal, or is a port or a probe
    terminals = {}
    for row in rows:
        ends = [strip[side] for strip in row.strips for side in ("lower", "upper")]
        for net in [entry[1] for entry in row.sd + row.gates] + ends:
            if net:
                terminals[net] = terminals.get(net, 0) + 1
    wired = {net for net, count in terminals.items() if count > 1} | set(PORTS) | set(PROBED)

    # rows stacked and centred on one axis
    width = max(row.right for row in rows)
    y = 0
    lanes = {}
    bands = []
    for row in rows:
        if row.kind == "res":
            below = {strip["lower"] for strip in row.strips if strip["lower"] in wired}
            above = {strip["upper"] for strip in row.strips
                     if strip["upper"] in wired and not strip["dummy"]}
        else:
            below = {net for x, net, _ in row.sd if net in wired} | {row.body}
            above = {gate[1] for gate in row.gates if gate[2] is None and gate[1] in wired}
        # tracks run over the diffusion or the resistor ends, and beyond them once full
        tracks = {}
        resistors = row.kind == "res"
        edge = (RES_HEAD + 80 if resistors else row.top) - TRACK_TOP
        for net in sorted(below, key=ordered):
            tracks[("lower", net)] = (edge - track_width(net), edge)
            edge -= track_width(net) + TRACK_SPACE
        depth = max(-edge, TRACK_CLEARANCE + (0 if resistors else TAP_GAP + TAP_HEIGHT))
        edge = row.top - RES_HEAD - 80 + TRACK_TOP if resistors else row.pad_top + TRACK_CLEARANCE
        for net in sorted(above, key=ordered):
            tracks[("upper", net)] = (edge, edge + track_width(net))
            edge += track_width(net) + TRACK_SPACE
        height = max(edge, row.pad_top + TRACK_CLEARANCE)
        left = snap((width - row.right) / 2)
        draw_row(canvas, row, left, y + depth, tracks, lanes)
        bands.append((row, left, y, y + depth + height))
        y += depth + height

    # one n-well over the stacked pfet rows, each band from its lowest to its highest track;
    # the resistor marker fills its bands too, so that two resistor rows share one marker
    for row, left, bottom, top in bands:
        if row.kind == "pfet":
            canvas.box("nwell", left - TAP_OUT - NWELL, bottom, left + row.right + TAP_OUT + NWELL,
                       top)
        if row.kind == "res":
            canvas.box("rpm", left, bottom, left + row.right, top)

    # capacitors in a row of their own, over a channel with one track for each of their nets
    channel, plates = {}, []
    capacitors = [device for device in DEVICES.values() if device.kind == "cap"]
    if capacitors:
        edge = y + CHANNEL_GAP
        for net in sorted({net for device in capacitors for net in device.nets}, key=ordered):
            channel[net] = (edge, edge + track_width(net))
            edge += track_width(net) + TRACK_SPACE
        # magic keeps every metal 3 but a plate's own 1.34 um from the capm
        highest = max([edge - TRACK_SPACE + 100]
                      + [channel[device.nets[0]][1] + LANDING_RISE for device in capacitors])
        bottom = highest + CAP_CLEARANCE
        units = [(nm(device.w), nm(device.l), *device.nets) for device in capacitors
                 for _ in range(device.count)]
        x = snap((width - sum(unit[0] for unit in units) - CAP_SPACE * (len(units) - 1)) / 2)
        for w, l, top, lower in units:
            plates.append((x, bottom, x + w, bottom + l, top, lower))
            x += w + CAP_SPACE
        for net, (y0, y1) in channel.items():
            lanes.setdefault(net, []).append((plates[0][0] - CAP_ENCLOSURE,
                                              plates[-1][2] + CAP_ENCLOSURE, y0, y1))

    # metal 3 trunks over the rows join each net's tracks and carry the labels
    trunked = sorted((net for net in lanes if len(lanes[net]) > 1 or net in PORTS + PROBED),
                     key=ordered)
    trunked += [net for net in PORTS if net not in lanes]
    wanted = {}
    for net in trunked:
        spans = lanes.get(net, [(width // 2 - 500, width // 2 + 500, 0, 0)])
        wanted[net] = sum(x0 + x1 for x0, x1, _, _ in spans) / (2 * len(spans))
    order = sorted(trunked, key=lambda net: (wanted[net], ordered(net)))
    places = {}
    edge = -math.inf
    for net in order:
        size = max(TRUNK, track_width(net))
        x0 = snap(max(wanted[net] - size / 2, edge + TRUNK_SPACE))
        places[net] = (x0, x0 + size)
        edge = x0 + size
    shift = snap(sum(wanted[net] - sum(places[net]) / 2 for net in order) / len(order))
    places = {net: (x0 + shift, x1 + shift) for net, (x0, x1) in places.items()}

    for net, spans in lanes.items():
        x0, x1 = places.get(net, (math.inf, -math.inf))
        for left, right, y0, y1 in spans:
            canvas.box("m2", min(left, x0 - 100), y0, max(right, x1 + 100), y1)
    for net in trunked:
        x0, x1 = places[net]
        spans = lanes.get(net, [])
        low = min((span[2] for span in spans), default=0) - 100
        high = max((span[3] for span in spans), default=0) + 100
        if high - low < 1000:
            low, high = (low + high) // 2 - 500, (low + high) // 2 + 500
        canvas.box("m3", x0, low, x1, high)
        for _, _, y0, y1 in spans:
            canvas.cuts("via2", x0 + 65, y0 + 40, x1 - 65, y1 - 40, 200, 200)
        if net in PORTS + PROBED:
            canvas.text("m3_text", net, (x0 + x1) // 2, (low + high) // 2)

    taken = [places[net] for net in channel]
    for plate in plates:
        draw_capacitor(canvas, plate, channel, taken)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    canvas.layout.write(path)
    box = canvas.cell.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    print(f"  {len(rows)} rows, {len(trunked)} trunks")
    for name in sorted(LENGTHENED):
        print(f"  {name}: drawn at l = {RES_SHORTEST / 1000:g} um for {DEVICES[name].l:g} um")


def draw_row(canvas, row, left, origin, tracks, lanes):
    """Devices, contacts and straps of one row, placed at (left, origin); lanes gets its tracks."""
    straps = {}

    def strap(net, side, x, low, high, size=STRAP):
        y0, y1 = (origin + edge for edge in tracks[(side, net)])
        half = size // 2
        canvas.box("m1", x - half, min(low, y0 - 50), x + size - half, max(high, y1 + 50))
        canvas.cuts("via", x - half + 55, y0 + 75, x + size - half - 55, y1 - 75, 150, 170)
        straps.setdefault((side, net), []).append((x - half, x + size - half))

    for layer, x0, y0, x1, y1 in row.shapes:
        canvas.box(layer, left + x0, origin + y0, left + x1, origin + y1)

    if row.kind == "res":
        draw_resistors(canvas, row, left, origin, strap)
    else:
        # source and drain contacts
        for x, net, width in row.sd:
            wired = ("lower", net) in tracks
            low, high = contact_column(canvas, left + x, origin, width, wired)
            if wired:
                strap(net, "lower", left + x, low, high)

        # gate contacts, one per finger; a dummy's gate is tied to its outer diffusion in li
        pad_bottom = origin + row.top + PAD_GAP
        licon = pad_bottom + 80
        for x, net, tie, width in row.gates:
            x += left
            canvas.box("licon", x - CONTACT // 2, licon, x + CONTACT // 2, licon + CONTACT)
            canvas.box("li", x - 165, licon, x + 165, licon + CONTACT)
            if tie is None:
                canvas.box("mcon", x - CONTACT // 2, licon, x + CONTACT // 2, licon + CONTACT)
                strap(net, "upper", x, licon - 60, licon - 60)
            else:
                tie += left
                canvas.box("li", tie - CONTACT // 2, origin + width // 2, tie + CONTACT // 2,
                           licon + CONTACT)
                canvas.box("li", min(tie, x) - CONTACT // 2, licon, max(tie, x) + CONTACT // 2,
                           licon + CONTACT)
        canvas.box("npc", left - 200, pad_bottom - 40, left + row.right + 200,
                   pad_bottom + PAD + 40)

        # body tap along the row, strapped at both ends
        tap_top = origin - TAP_GAP
        tap_bottom = tap_top - TAP_HEIGHT
        x0, x1 = left - TAP_OUT, left + row.right + TAP_OUT
        canvas.box("tap", x0, tap_bottom, x1, tap_top)
        canvas.cuts("licon", x0 + 120, tap_bottom + 120, x1 - 120, tap_top - 120,
                    CONTACT, CONTACT_SPACE)
        canvas.box("li", x0 + 40, tap_bottom + 120, x1 - 40, tap_top - 120)
        for x in (x0 + 205, x1 - 205):
            canvas.box("mcon", x - 85, tap_bottom + 120, x + 85, tap_top - 120)
            strap(row.body, "lower", x, tap_bottom + 60, tap_top - 60)

        # implants and threshold adjust
        device, tap = ("psdm", "nsdm") if row.kind == "pfet" else ("nsdm", "psdm")
        canvas.box(device, left - IMPLANT, origin - IMPLANT, left + row.right + IMPLANT,
                   origin + row.top + IMPLANT)
        canvas.box(tap, x0 - IMPLANT, tap_bottom - IMPLANT, x1 + IMPLANT, origin - IMPLANT)
        for x0, x1, width in row.lvt:
            canvas.box("lvtn", left + x0, origin - LVTN, left + x1, origin + width + LVTN)

    for (side, net), pieces in straps.items():
        y0, y1 = tracks[(side, net)]
        lanes.setdefault(net, []).append((min(piece[0] for piece in pieces) - 100,
                                          max(piece[1] for piece in pieces) + 100,
                                          origin + y0, origin + y1))


def free_spot(x0, x1, size, taken):
    """Left edge of a metal 3 column of the given size in x0..x1, clear of the taken ones."""
    x = x0
    while x + size <= x1:
        clash = [right for left, right in taken
                 if left - TRACK_SPACE < x + size and x < right + TRACK_SPACE]
        if not clash:
            taken.append((x, x + size))
            return x
        x = max(clash) + TRACK_SPACE
    sys.exit("no room for a capacitor's metal 3 column over the channel")


def draw_capacitor(canvas, plate, channel, taken):
    """One MIM unit: capm on a metal 3 bottom plate, via3 to metal 4 over it, both taken
    down into the channel to their tracks."""
    x0, y0, x1, y1, top, lower = plate
    canvas.box("capm", x0, y0, x1, y1)
    canvas.box("m3", x0 - CAP_ENCLOSURE, y0 - CAP_ENCLOSURE, x1 + CAP_ENCLOSURE,
               y1 + CAP_ENCLOSURE)
    canvas.cuts("via3", x0 + CAP_CUT_MARGIN, y0 + CAP_CUT_MARGIN, x1 - CAP_CUT_MARGIN,
                y1 - CAP_CUT_MARGIN, CAP_CUT, CAP_CUT_SPACE)
    canvas.box("m4", x0 + 100, y0 + 100, x1 - 100, y1 - 100)

    # bottom plate: a metal 3 tab down to its track
    size = max(TRUNK, track_width(lower))
    t0, t1 = channel[lower]
    x = free_spot(x0, x1, size, taken)
    canvas.box("m3", x, t0 - 100, x + size, y0 - CAP_ENCLOSURE + 100)
    canvas.cuts("via2", x + 65, t0 + 40, x + size - 65, t1 - 40, 200, 200)

    # top plate: metal 4 down to a landing on its track
    t0, t1 = channel[top]
    x = free_spot(x0, x1, LANDING, taken)
    middle = x + LANDING // 2
    canvas.box("m3", x, t0 - 100, x + LANDING, t1 + LANDING_RISE)
    canvas.cuts("via2", x + 65, t0 + 40, x + LANDING - 65, t1 - 40, 200, 200)
    canvas.box("via3", middle - 100, t1 + 400, middle + 100, t1 + 600)
    canvas.box("m4", x, t1 + 300, x + LANDING, y0 + 1000)


def contact_column(canvas, x, origin, width, wired):
    """Contacts of one source or drain; returns the span that its metal 1 must cover."""
    count = max(1, (width - 120 - CONTACT) // (CONTACT + CONTACT_SPACE) + 1)
    span = count * CONTACT + (count - 1) * CONTACT_SPACE
    bottom = origin + snap((width - span) / 2)
    half = CONTACT // 2
    for i in range(count):
        y = bottom + i * (CONTACT + CONTACT_SPACE)
        canvas.box("licon", x - half, y, x + half, y + CONTACT)
    li_bottom, li_top = bottom - 80, bottom + span + 80
    canvas.box("li", x - half, li_bottom, x + half, li_top)

    # metal 1 stops short of the diffusion top to clear the gate straps
    mcon_top = min(li_top, origin + width - 100)
    if wired:
        canvas.cuts("mcon", x - half, li_bottom, x + half, mcon_top, CONTACT, MCON_SPACE)
    return li_bottom - 60, mcon_top + 60


def draw_resistors(canvas, row, left, origin, strap):
    """res_high_po strips: 0.19 x 2.0 um licons across each end, as the kit draws them."""
    for index, strip in enumerate(row.strips):
        x, width, length = left + strip["x"], strip["width"], strip["length"]
        top = origin + 2 * RES_HEAD + length
        canvas.box("poly", x - width // 2, origin, x + width - width // 2, top)
        canvas.box("polyres", x - width // 2, origin + RES_HEAD, x + width - width // 2,
                   origin + RES_HEAD + length)
        columns = max(1, (width - 160 - RES_CONTACT_WIDTH)
                      // (RES_CONTACT_WIDTH + RES_CONTACT_SPACE) + 1)
        span = columns * RES_CONTACT_WIDTH + (columns - 1) * RES_CONTACT_SPACE
        size = min(width, WIDEST_STRAP)
        for side, base in (("lower", origin), ("upper", top - RES_HEAD - 80)):
            for i in range(columns):
                x0 = x - span // 2 + i * (RES_CONTACT_WIDTH + RES_CONTACT_SPACE)
                canvas.box("licon", x0, base + 80, x0 + RES_CONTACT_WIDTH,
                           base + 80 + RES_CONTACT)
            canvas.box("li", x - width // 2, base, x + width - width // 2, base + RES_HEAD + 80)
            net = strip[side]
            if net is None:
                continue
            canvas.cuts("mcon", x - size // 2 + 40, base, x + size - size // 2 - 40,
                        base + RES_HEAD + 80, CONTACT, MCON_SPACE)
            if strip["dummy"] and side == "upper":
                canvas.box("m1", x - size // 2, origin, x + size - size // 2, top - 30)
            else:
                strap(net, side, x, base + 30, base + RES_HEAD + 50, size)
        if strip["bridge"]:
            following = row.strips[index + 1]
            base = origin if strip["bridge"] == "lower" else top - RES_HEAD - 80
            canvas.box("li", x, base, left + following["x"], base + RES_HEAD + 80)

    # implant and nitride cut over the whole row; the marker is drawn over its band
    x0, x1, top = left + RES_MARGIN, left + row.right - RES_MARGIN, origin + row.top
    canvas.box("psdm", x0 - 110, origin - 110, x1 + 110, top + 110)
    canvas.box("npc", x0 - 95, origin - 95, x1 + 95, top + 95)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mgtr_gm.gds")
