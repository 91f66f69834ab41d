from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).absolute().parents[1]
SPICE = ROOT / "spice"
GDS_DIR = ROOT / "build" / "gds"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met2.label": (69, 5), "met3.label": (70, 5),
}

# RULES AND PITCHES (nm)
GRID = 5
CONTACT = 170                 # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
SD = 290                      # contacted source or drain between two gates
ENDCAP = 130
GATE_LICON = 235              # poly contact above the diffusion edge
M1 = 230
ISLAND_GAP = 500
TAP = 170
RING_GAP = 500
IMPLANT = 125
NWELL = 180
LVTN = 180
BAND_GAP = 2000
BUS = 500
BUS_PITCH = 900
BUS_CLEAR = 700
TIER_GAP = 1000
TRUNK = 500
TRUNK_PITCH = 1000

# MIM AND POLY RESISTOR
MIM_PLATE = 200               # bottom plate beyond capm
MIM_VIA_PITCH = 400
MIM_VIA_INSET = 300
MIM_GAP = 2000
MIM_CHANNEL = 1500            # capm to a channel bus of the other side's net
MIM_TAB = 3000
RES_HEAD = 2080
RES_SLOT = 190
RES_SLOT_PITCH = 710
RES_SLOT_EDGE = 255
RES_GAP = 3000                # between the two degeneration resistors


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return snap(value * 1000)


# NETLIST

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: int
    l: int
    nf: int


def read_devices(cell):
    devices = {}
    for line in (SPICE / f"{cell}.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        at = next(i for i, word in enumerate(fields) if word.startswith("sky130_fd_pr__"))
        params = {}
        for word in fields[at + 1:]:
            key, value = word.split("=")
            params[key.lower()] = float(value)
        devices[fields[0]] = Device(fields[0], fields[at].removeprefix("sky130_fd_pr__"),
                                    fields[1:at], um(params["w"]), um(params["l"]),
                                    int(params.get("nf", 1)))
    return devices


def merged(devices, stem):
    """Separate single-finger units stem1, stem2, ... drawn as one device with a finger each."""
    parts = [device for name, device in devices.items() if name[len(stem):].isdigit() and name.startswith(stem)]
    if not parts:
        raise SystemExit(f"{stem} has no units in the netlist")
    first = parts[0]
    for part in parts:
        if (part.model, part.nets, part.w, part.l, part.nf) != (first.model, first.nets, first.w, first.l, 1):
            raise SystemExit(f"the units of {stem} must be equal single fingers on the same nets")
    return Device(stem, first.model, first.nets, first.w * len(parts), first.l, len(parts))


# SHAPES

class Shapes:
    def __init__(self):
        self.boxes = []
        self.texts = []

    def rect(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, label, x, y):
        self.texts.append((layer, label, x, y))

    def write(self, cell, dx=0, dy=0):
        layout = cell.layout()
        for layer, x1, y1, x2, y2 in self.boxes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.Box(x1 + dx, y1 + dy, x2 + dx, y2 + dy))
        for layer, label, x, y in self.texts:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.Text(label, db.Trans(x + dx, y + dy)))


def column(start, stop, size, pitch, margin):
    """Centres of a row of cuts of the given size that fit between start and stop."""
    room = stop - start - 2 * margin - size
    count = max(0, room // pitch) + 1
    first = start + snap((stop - start - size - (count - 1) * pitch) / 2)
    return [first + i * pitch + size // 2 for i in range(count)]


def cut(shapes, layer, x, y, size):
    half = size // 2
    shapes.rect(layer, x - half, y - half, x + size - half, y + size - half)


def via1(shapes, x, y):
    cut(shapes, "via1", x, y, 150)
    shapes.rect("met1", x - 130, y - 160, x + 130, y + 160)


def via2(shapes, x, y):
    cut(shapes, "via2", x, y, 200)


def via3(shapes, x, y):
    cut(shapes, "via3", x, y, 200)


# FINGERS

@dataclass
class Finger:
    gate: str
    left: str
    right: str
    w: int
    l: int
    lvt: bool = False
    dummy: bool = False


def finger(device, turn):
    """One finger of a device; '>' puts the source on the left, '<' the drain."""
    drain, gate, source = device.nets[:3]
    left, right = (source, drain) if turn == ">" else (drain, source)
    return Finger(gate, left, right, snap(device.w / device.nf), device.l,
                  device.model.endswith("_lvt"))


def units(pattern, devices):
    """Two-finger units with the drain shared inside and the sources outside."""
    return [finger(devices[key], turn) for key in pattern for turn in "><"]


def singles(tokens, devices):
    return [finger(devices[token[0]], token[1]) for token in tokens.split()]


def dummy(like, net):
    return Finger(net, net, net, like.w, like.l, like.lvt, dummy=True)


def islands(fingers):
    groups = [[fingers[0]]]
    for previous, current in zip(fingers, fingers[1:]):
        shared = (previous.right == current.left and previous.w == current.w
                  and previous.l == current.l and previous.lvt == current.lvt)
        if shared:
            groups[-1].append(current)
        else:
            groups.append([current])
    return groups


def island_width(group):
    return len(group) * group[0].l + (len(group) + 1) * SD


# TIERS

@dataclass
class Terminal:
    net: str
    x: int
    y: int
    up: bool


@dataclass
class Tier:
    shapes: Shapes = field(default_factory=Shapes)
    terminals: list = field(default_factory=list)
    ring_top: int = 0
    ring_bottom: int = 0
    left: int = 0
    right: int = 0
    buses: dict = field(default_factory=dict)
    top: int = 0
    bottom: int = 0
    offset: int = 0


def band_width(fingers):
    groups = islands(fingers)
    return (sum(island_width(group) for group in groups) + (len(groups) - 1) * ISLAND_GAP
            + 2 * (RING_GAP + TAP))


def draw_sd(tier, net, x, height, extend_to=None):
    shapes = tier.shapes
    licons = column(0, height, CONTACT, LICON_PITCH, 60)
    for y in licons:
        cut(shapes, "licon", x, y, CONTACT)
    li_bottom, li_top = licons[0] - 85 - 80, licons[-1] + 85 + 80
    shapes.rect("li", x - 85, li_bottom, x + 85, li_top)
    mcons = column(max(li_bottom, 0), min(li_top, height), CONTACT, MCON_PITCH, 60)
    for y in mcons:
        cut(shapes, "mcon", x, y, CONTACT)
    bottom = mcons[0] - 85 - 60
    top = max(mcons[-1] + 85 + 60, extend_to or 0)
    shapes.rect("met1", x - M1 // 2, bottom, x + M1 // 2, top)
    tier.terminals.append(Terminal(net, x, bottom, False))


def draw_gate(tier, gate_x, length, height, lvt):
    shapes = tier.shapes
    centre = gate_x + snap(length / 2)
    licon_y = height + GATE_LICON
    pad = max(length, 330)
    pad_x = centre - snap(pad / 2)
    shapes.rect("poly", gate_x, -ENDCAP, gate_x + length, licon_y)
    shapes.rect("poly", pad_x, licon_y - 80, pad_x + pad, licon_y + CONTACT + 80)
    cut(shapes, "licon", centre, licon_y + 85, CONTACT)
    cut(shapes, "mcon", centre, licon_y + 85, CONTACT)
    shapes.rect("li", centre - 185, licon_y, centre + 185, licon_y + CONTACT)
    shapes.rect("met1", centre - M1 // 2, licon_y - 60, centre + M1 // 2, licon_y + CONTACT + 60)
    if lvt:
        shapes.rect("lvtn", gate_x - LVTN, -LVTN, gate_x + length + LVTN, height + LVTN)
    return centre, licon_y - 60


def draw_band(tier, fingers, well, x_left, pmos):
    """Draws one ring of islands from x_left; returns the ring's right edge."""
    shapes = tier.shapes
    groups = islands(fingers)
    x = x_left + TAP + RING_GAP
    implant = "psdm" if pmos else "nsdm"
    tall = max(group[0].w for group in groups)
    previous = None
    for group in groups:
        height = group[0].w
        width = island_width(group)
        shapes.rect("diff", x, 0, x + width, height)
        shapes.rect(implant, x - IMPLANT, -IMPLANT, x + width + IMPLANT, height + IMPLANT)
        if previous:
            shapes.rect(implant, previous[0], -IMPLANT, x, min(previous[1], height) + IMPLANT)
        gate_x = x + SD
        pads = []
        for index, item in enumerate(group):
            outer = None
            if item.dummy:
                outer = x + SD // 2 if index == 0 else gate_x + item.l + SD // 2
            centre, stub = draw_gate(tier, gate_x, item.l, height, item.lvt)
            pads.append(centre)
            if item.dummy:
                shapes.rect("met1", min(outer, centre) - M1 // 2, stub,
                            max(outer, centre) + M1 // 2, stub + CONTACT + 120)
            else:
                tier.terminals.append(Terminal(item.gate, centre, stub, True))
            gate_x += item.l + SD
        npc_y = height + GATE_LICON
        shapes.rect("npc", pads[0] - 185, npc_y - 100, pads[-1] + 185, npc_y + CONTACT + 100)
        sd_x = x + SD // 2
        for index in range(len(group) + 1):
            net = group[0].left if index == 0 else group[index - 1].right
            bridged = (index == 0 and group[0].dummy) or (index == len(group) and group[-1].dummy)
            pad_top = height + GATE_LICON + CONTACT + 60
            draw_sd(tier, net, sd_x, height, pad_top if bridged else None)
            sd_x += group[0].l + SD
        previous = (x + width, height)
        x += width + ISLAND_GAP
    x_right = x - ISLAND_GAP + RING_GAP + TAP
    draw_ring(tier, well, x_left, -ENDCAP - RING_GAP - TAP, x_right,
              tall + GATE_LICON + CONTACT + 80 + RING_GAP + TAP, pmos)
    return x_right


def draw_ring(tier, net, x1, y1, x2, y2, pmos):
    shapes = tier.shapes
    implant = "nsdm" if pmos else "psdm"
    sides = [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
             (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        shapes.rect("tap", sx1, sy1, sx2, sy2)
        shapes.rect("li", sx1, sy1, sx2, sy2)
        shapes.rect(implant, sx1 - IMPLANT, sy1 - IMPLANT, sx2 + IMPLANT, sy2 + IMPLANT)
    for y in (y1 + TAP // 2, y2 - TAP // 2):
        for x in column(x1 + TAP, x2 - TAP, CONTACT, LICON_PITCH, 170):
            cut(shapes, "licon", x, y, CONTACT)
    for x in (x1 + TAP // 2, x2 - TAP // 2):
        for y in column(y1 + TAP, y2 - TAP, CONTACT, LICON_PITCH, 170):
            cut(shapes, "licon", x, y, CONTACT)
        mcons = column(y1 + TAP, y2 - TAP, CONTACT, MCON_PITCH, 170)
        for y in mcons:
            cut(shapes, "mcon", x, y, CONTACT)
        shapes.rect("met1", x - M1 // 2, mcons[0] - 145, x + M1 // 2, mcons[-1] + 145)
        tier.terminals.append(Terminal(net, x, mcons[0] - 145, False))
    if pmos:
        shapes.rect("nwell", x1 - NWELL, y1 - NWELL, x2 + NWELL, y2 + NWELL)
    tier.ring_bottom = min(tier.ring_bottom, y1 - (NWELL if pmos else IMPLANT))
    tier.ring_top = max(tier.ring_top, y2 + (NWELL if pmos else IMPLANT))


def make_tier(bands, order):
    """Bands of (fingers, well, pmos), laid out symmetrically about x = 0."""
    tier = Tier()
    widths = [band_width(fingers) for fingers, _, _ in bands]
    middle = len(bands) // 2
    if len(bands) % 2:
        x = -widths[middle] // 2 - sum(widths[:middle]) - middle * BAND_GAP
    else:
        x = -sum(widths[:middle]) - middle * BAND_GAP + BAND_GAP // 2
    tier.left = snap(x)
    x = tier.left
    for (fingers, well, pmos), width in zip(bands, widths):
        x = draw_band(tier, fingers, well, x, pmos) + BAND_GAP
    tier.right = x - BAND_GAP
    plan_buses(tier, order)
    return tier


def plan_buses(tier, order):
    rank = {net: index for index, net in enumerate(order)}
    for up in (True, False):
        nets = sorted({t.net for t in tier.terminals if t.up == up}, key=lambda n: rank.get(n, 99))
        for index, net in enumerate(nets):
            xs = [t.x for t in tier.terminals if t.net == net and t.up == up]
            if up:
                y = tier.ring_top + BUS_CLEAR + BUS // 2 + index * BUS_PITCH
            else:
                y = tier.ring_bottom - BUS_CLEAR - BUS // 2 - index * BUS_PITCH
            tier.buses.setdefault(net, []).append([y, min(xs), max(xs)])
    ys = [y for buses in tier.buses.values() for y, _, _ in buses]
    tier.top = max(ys + [tier.ring_top]) + BUS // 2
    tier.bottom = min(ys + [tier.ring_bottom]) - BUS // 2


def route_tier(tier):
    shapes = tier.shapes
    for t in tier.terminals:
        buses = tier.buses[t.net]
        y = next(bus[0] for bus in buses if (bus[0] > t.y) == t.up)
        shapes.rect("met1", t.x - M1 // 2, t.y, t.x + M1 // 2, y)
        via1(shapes, t.x, y)
    for net, buses in tier.buses.items():
        for y, x1, x2 in buses:
            shapes.rect("met2", x1 - 200, y - BUS // 2, x2 + 200, y + BUS // 2)


def stack(tiers):
    y = 0
    for tier in tiers:
        tier.offset = y - tier.top
        y = tier.offset + tier.bottom - TIER_GAP


def bus_y(tier, net):
    return [tier.offset + y for y, _, _ in tier.buses.get(net, [])]


def add_trunk(shapes, tiers, net, x, reach=()):
    """A met3 trunk at x through every bus of net, and on to the points in reach."""
    points = []
    for tier in tiers:
        for bus in tier.buses.get(net, []):
            bus[1] = min(bus[1], x)
            bus[2] = max(bus[2], x)
            points.append(tier.offset + bus[0])
    for y in points:
        via2(shapes, x, y)
    points += list(reach)
    shapes.rect("met3", x - TRUNK // 2, min(points) - 300, x + TRUNK // 2, max(points) + 300)


def label_ports(shapes, tiers, ports):
    for net in ports:
        for tier in tiers:
            if net in tier.buses:
                y, x1, x2 = tier.buses[net][0]
                shapes.text("met2.label", net, snap((x1 + x2) / 2), tier.offset + y)
                break
        else:
            raise SystemExit(f"port {net} has no bus")


def write(cell_name, tiers, extra):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for tier in tiers:
        route_tier(tier)
        tier.shapes.write(cell, 0, tier.offset)
    extra.write(cell)
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    path = GDS_DIR / f"{cell_name}.gds"
    layout.write(str(path))
    box = cell.dbbox()
    print(f"{path.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


def spread_trunks(tiers, pairs):
    """Trunks of each pair mirrored about x = 0, in the first slot that their span leaves free."""
    taken = []
    placed = {}
    for pair in pairs:
        ys = [y for net in pair for tier in tiers for y in bus_y(tier, net)]
        low, high = min(ys) - TRUNK_PITCH, max(ys) + TRUNK_PITCH
        slot = 0
        while any(s == slot and low < top and high > bottom for s, bottom, top in taken):
            slot += 1
        taken.append((slot, low, high))
        offset = snap((slot + 0.5) * TRUNK_PITCH)
        placed[pair[0]], placed[pair[1]] = -offset, offset
    return placed


# FIRST STAGE

def centroid(count):
    """A and B in a common-centroid order, count of each."""
    if count % 2:
        raise SystemExit(f"{count} units a device cannot share one centroid")
    return (("ABBA" + "BAAB") * count)[:2 * count]


def split_singles(a, b, devices):
    """Single fingers of a and b about the tier centre, sharing sources where they meet."""
    order = centroid(devices[a].nf).translate(str.maketrans("AB", a + b))
    half = len(order) // 2
    sides = []
    for part, inward in ((order[:half], ">"), (order[half:], "<")):
        fingers = []
        for index, key in enumerate(part):
            if index + 1 < len(part) and part[index + 1] == key:
                turn = "<"
            elif index > 0 and part[index - 1] == key:
                turn = ">"
            else:
                turn = inward
            fingers.append(finger(devices[key], turn))
        sides.append(fingers)
    return sides


def fc_stage():
    devices = read_devices("th_fc_stage")
    d = {
        "T": devices["XMtail"], "A": devices["XMinp"], "B": devices["XMinn"],
        "S": devices["XMsinkp"], "Z": devices["XMsinkn"], "P": merged(devices, "XMsinkcp"),
        "N": merged(devices, "XMsinkcn"), "C": devices["XMncp"], "D": devices["XMncn"],
        "E": devices["XMpcp"], "F": devices["XMpcn"], "G": devices["XMrsn1"],
        "H": devices["XMrsn2"], "J": devices["XMrsp1"], "K": devices["XMrsp2"],
        "L": devices["XMldp"], "M": devices["XMldn"],
    }

    # TAIL AND PAIR
    # The tail is split around the pair. The pair is a common centroid of two-finger units with
    # the sources outward, so each end dummy shares the tail diffusion.
    if d["T"].nf % 4:
        raise SystemExit("XMtail needs nf in multiples of 4 to split around the pair")
    tail_half = units("T" * (d["T"].nf // 4), d)
    pair = units(centroid(d["A"].nf // 2), d)
    pair = [dummy(pair[0], "tail")] + pair + [dummy(pair[-1], "tail")]

    # FOLD SINKS
    # Sink units about the centre, and the common-mode shares on one island between them.
    order = centroid(d["S"].nf // 2).translate(str.maketrans("AB", "SZ"))
    half = len(order) // 2
    left, right = units(order[:half], d), units(order[half:], d)
    if d["P"].nf % 4:
        raise SystemExit("XMsinkcp needs its units in multiples of 4 for its own centroid")
    shares = units(centroid(d["P"].nf // 2).translate(str.maketrans("AB", "PN")), d)
    sinks = [dummy(left[0], left[0].left)] + left + shares + right + [dummy(right[-1], right[-1].right)]

    # CASCODES AND O1 RESET
    pcasc_left, pcasc_right = split_singles("E", "F", d)
    pcasc_left = singles("J> K<", d) + pcasc_left
    ncasc_left, ncasc_right = split_singles("C", "D", d)
    ncasc = ncasc_left + singles("G> H<", d) + ncasc_right

    # LOADS
    # Two rows, the second the first with the devices exchanged.
    row = ("ABBA" * d["L"].nf)[:d["L"].nf // 2]
    loads = []
    for pattern in (row.translate(str.maketrans("AB", "LM")), row.translate(str.maketrans("AB", "ML"))):
        fingers = units(pattern, d)
        loads.append([dummy(fingers[0], "vdd")] + fingers + [dummy(fingers[-1], "vdd")])

    order = ["inp", "inn", "tail", "foldp", "foldn", "degp", "degn", "o1p", "o1n", "loadp", "loadn",
             "vbn", "vcmfb1", "vbnc", "vo1ref", "phi1e", "vbpc", "phi1eb", "vbp", "vss", "vdd"]
    tiers = [
        make_tier([(tail_half, "vdd", True), (pair, "tail", True), (tail_half, "vdd", True)], order),
        make_tier([(sinks, "vss", False)], order),
        make_tier([(pcasc_left, "vdd", True), (ncasc, "vss", False), (pcasc_right, "vdd", True)],
                  order),
        make_tier([(loads[0], "vdd", True)], order),
        make_tier([(loads[1], "vdd", True)], order),
    ]
    stack(tiers)

    # DEGENERATION RESISTORS
    # One a side below the loads, the sink source on the inner head and vss on the outer one.
    extra = Shapes()
    resistors = (devices["XRdegp"], devices["XRdegn"])
    res_w, res_l = resistors[0].w, resistors[0].l
    res_total = 2 * RES_HEAD + res_l
    res_y = tiers[-1].offset + tiers[-1].bottom - 3000 - res_w
    heads = {}
    for net, x0 in (("degp", -RES_GAP // 2 - res_total), ("degn", RES_GAP // 2)):
        left_head, right_head = draw_resistor(extra, x0, res_y, res_w, res_l)
        heads[net] = (right_head, left_head) if net == "degp" else (left_head, right_head)

    # TRUNKS AND PORTS
    edge = max(max(-t.left, t.right) for t in tiers) + 1000
    rails = {}
    for index, net in enumerate(["vbp", "vss", "vdd"]):
        for x in (-edge - index * TRUNK_PITCH, edge + index * TRUNK_PITCH):
            reach = [heads["degp"][1][1]] if net == "vss" else []
            add_trunk(extra, tiers, net, x, reach)
            rails.setdefault(net, []).append(x)
    placed = spread_trunks(tiers, [("foldp", "foldn"), ("loadp", "loadn")])
    for net, x in placed.items():
        add_trunk(extra, tiers, net, x)
    deg_x = max(placed.values()) + TRUNK_PITCH
    for net, x in (("degp", -deg_x), ("degn", deg_x)):
        (inner_x, inner_y), (outer_x, outer_y) = heads[net]
        add_trunk(extra, tiers, net, x, [inner_y])
        via1(extra, inner_x, inner_y)
        extra.rect("met2", min(inner_x, x) - 250, inner_y - 250, max(inner_x, x) + 250, inner_y + 250)
        via2(extra, x, inner_y)
        rail = rails["vss"][0] if x < 0 else rails["vss"][1]
        via1(extra, outer_x, outer_y)
        extra.rect("met2", min(outer_x, rail) - 250, outer_y - 250, max(outer_x, rail) + 250,
                   outer_y + 250)
        via2(extra, rail, outer_y)
    label_ports(extra, tiers, "vdd vss inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 vo1ref phi1e phi1eb".split())
    write("th_fc_stage", tiers, extra)


# OUTPUT STAGE

def draw_resistor(shapes, x0, y0, width, length):
    """A res_high_po along x from x0; returns the centres of its left and right heads."""
    total = 2 * RES_HEAD + length
    shapes.rect("poly", x0, y0, x0 + total, y0 + width)
    shapes.rect("rpm", x0 - 200, y0 - 200, x0 + total + 200, y0 + width + 200)
    shapes.rect("psdm", x0 - 110, y0 - 110, x0 + total + 110, y0 + width + 110)
    shapes.rect("npc", x0 - 95, y0 - 95, x0 + total + 95, y0 + width + 95)
    shapes.rect("polyres", x0 + RES_HEAD, y0, x0 + RES_HEAD + length, y0 + width)
    slots = column(y0, y0 + width, RES_SLOT, RES_SLOT_PITCH, RES_SLOT_EDGE)
    mcon_ys = column(y0, y0 + width, CONTACT, MCON_PITCH, 80)
    heads = []
    for mirror in (False, True):
        def x(offset):
            return x0 + total - offset if mirror else x0 + offset

        for y in slots:
            shapes.rect("licon", x(80), y - RES_SLOT // 2, x(RES_HEAD), y + RES_SLOT // 2)
        shapes.rect("li", x(0), y0, x(RES_HEAD + 80), y0 + width)
        for offset in column(80, RES_HEAD, CONTACT, MCON_PITCH, 0):
            for y in mcon_ys:
                cut(shapes, "mcon", x(offset), y, CONTACT)
        shapes.rect("met1", x(30), y0 + 50, x(RES_HEAD + 55), y0 + width - 50)
        heads.append((x(snap((30 + RES_HEAD + 55) / 2)), y0 + snap(width / 2)))
    return heads


def draw_mim(shapes, x0, width, length, up):
    """One cap_mim_m3_1 unit centred on y = 0, with plate tabs up or down."""
    half = length // 2
    shapes.rect("capm", x0, -half, x0 + width, half)
    shapes.rect("met3", x0 - MIM_PLATE, -half - MIM_PLATE, x0 + width + MIM_PLATE, half + MIM_PLATE)
    xs = column(x0, x0 + width, 200, MIM_VIA_PITCH, MIM_VIA_INSET)
    ys = column(-half, half, 200, MIM_VIA_PITCH, MIM_VIA_INSET)
    for x in xs:
        for y in ys:
            via3(shapes, x, y)
    shapes.rect("met4", xs[0] - 205, ys[0] - 205, xs[-1] + 205, ys[-1] + 205)
    quarter = snap(width / 4)
    bottom_x = x0 + quarter if up else x0 + width - quarter
    top_x = x0 + width - quarter if up else x0 + quarter
    return bottom_x, top_x, ys[-1] + 205


def out_stage():
    devices = read_devices("th_out_stage")
    d = {"A": devices["XMdrp"], "B": devices["XMdrn"], "U": devices["XMsrp"], "V": devices["XMsrn"]}
    resistors = (devices["XRcp"], devices["XRcn"])
    units_p = [devices[f"XCcp{i}"] for i in range(1, 5)]
    units_n = [devices[f"XCcn{i}"] for i in range(1, 5)]
    loads = (devices["XCoutp"], devices["XCoutn"])
    for unit in units_p + units_n:
        if (unit.w, unit.l) != (units_p[0].w, units_p[0].l):
            raise SystemExit("the Miller array needs eight equal units")

    # DRIVERS AND SOURCES
    # One unit a side with its sources outward, and dummies on the rails at both ends.
    def row(pattern, rail):
        count = d[pattern[0]].nf // 2
        order = pattern if count == 1 else centroid(count).translate(str.maketrans("AB", pattern))
        fingers = units(order, d)
        return [dummy(fingers[0], rail)] + fingers + [dummy(fingers[-1], rail)]

    order = ["vcmfb2", "o1p", "o1n", "voutp", "voutn", "vdd", "vss"]
    tier = make_tier([(row("UV", "vdd"), "vdd", True), (row("AB", "vss"), "vss", False)], order)
    tier.offset = -snap((tier.top + tier.bottom) / 2)
    tiers = [tier]
    extra = Shapes()

    # MILLER ARRAY
    # PNNPNPPN along x: each side's plates reach its own channel, p above and n below, so the
    # array is the same for both sides turned through 180 degrees.
    width, length = units_p[0].w, units_p[0].l
    x = tier.right
    trunk_x = {}
    for net in ("vss", "o1p", "o1n", "voutp", "voutn"):
        x += TRUNK_PITCH + (500 if net in ("vss", "o1p") else 0)
        trunk_x[net] = x
    res_x = x + 1500
    res_w, res_l = resistors[0].w, resistors[0].l
    res_total = 2 * RES_HEAD + res_l
    array_x = res_x + res_total + 2500
    pitch = width + MIM_GAP
    channel = length // 2 + MIM_CHANNEL
    top = {"voutp": channel + 500, "zp": channel + 2000}
    right = array_x + 8 * pitch - MIM_GAP + MIM_PLATE
    for index, key in enumerate("PNNPNPPN"):
        up = key == "P"
        bottom_x, top_x, plate_top = draw_mim(extra, array_x + index * pitch, width, length, up)
        sign = 1 if up else -1
        extra.rect("met3", bottom_x - MIM_TAB // 2, sign * (length // 2), bottom_x + MIM_TAB // 2,
                   sign * (top["voutp"] + 500))
        extra.rect("met4", top_x - MIM_TAB // 2, sign * plate_top, top_x + MIM_TAB // 2,
                   sign * (top["zp"] + 500))

    # LOAD CAPACITORS
    # Beyond the array, bottom plates on the output channels and top plates on a vss line in met4
    # above the z channels.
    load_w, load_l = loads[0].w, loads[0].l
    load_x = right + MIM_GAP
    vss_y = top["zp"] + 2000
    for index, up in enumerate((True, False)):
        bottom_x, top_x, plate_top = draw_mim(extra, load_x + index * (load_w + MIM_GAP), load_w,
                                              load_l, up)
        sign = 1 if up else -1
        extra.rect("met3", bottom_x - MIM_TAB // 2, sign * (load_l // 2), bottom_x + MIM_TAB // 2,
                   sign * (top["voutp"] + 500))
        extra.rect("met4", top_x - MIM_TAB // 2, sign * plate_top, top_x + MIM_TAB // 2,
                   sign * (vss_y + 500))
        extra.rect("met3", right - MIM_PLATE, sign * top["voutp"] - 500, bottom_x + MIM_TAB // 2,
                   sign * top["voutp"] + 500)
        extra.rect("met4", trunk_x["vss"] - 500, sign * vss_y - 500, top_x + MIM_TAB // 2,
                   sign * vss_y + 500)
        via3(extra, trunk_x["vss"], sign * vss_y)
    add_trunk(extra, tiers, "vss", trunk_x["vss"], [vss_y, -vss_y])

    # NULLING RESISTORS
    # Side by side on the array's centre line, o1 on the left head and z on the right.
    gap = 1500
    heads = {}
    for net, y0 in (("p", gap // 2), ("n", -gap // 2 - res_w)):
        heads[net] = draw_resistor(extra, res_x, y0, res_w, res_l)
    for side, sign in (("p", 1), ("n", -1)):
        (o1_x, o1_y), (zx, zy) = heads[side]
        via1(extra, zx, zy)
        extra.rect("met2", zx - 300, zy - 300, zx + 300, zy + 300)
        via2(extra, zx, zy)
        extra.rect("met3", zx - 300, zy - 300, zx + 300, zy + 300)
        via3(extra, zx, zy)
        extra.rect("met4", zx - 500, zy - sign * 300, zx + 500, sign * (top["zp"] + 500))
        extra.rect("met4", zx - 500, sign * top["zp"] - 500, right, sign * top["zp"] + 500)
        extra.rect("met3", trunk_x["vout" + side] - TRUNK // 2, sign * top["voutp"] - 500, right,
                   sign * top["voutp"] + 500)
        via1(extra, o1_x, o1_y)
        via2(extra, trunk_x["o1" + side], o1_y)
        extra.rect("met2", trunk_x["o1" + side] - 250, o1_y - 250, o1_x + 200, o1_y + 250)
        add_trunk(extra, tiers, "o1" + side, trunk_x["o1" + side], [o1_y])
        add_trunk(extra, tiers, "vout" + side, trunk_x["vout" + side], [sign * top["voutp"]])
        extra.text("met3.label", "vout" + side, right - 1000, sign * top["voutp"])
    label_ports(extra, tiers, "vdd vss o1p o1n vcmfb2".split())
    write("th_out_stage", tiers, extra)


if __name__ == "__main__":
    fc_stage()
    out_stage()
