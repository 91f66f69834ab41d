import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from portage_hold import gmid, settling_model

# DESIGN CONSTANTS
V_STEP = 1.0                   # V, differential step
V_EFF = 0.15                   # V, input pair
SAMPLE_CAP = 1e-12
SUMMING_WIRE_CAP = 50e-15
MILLER_CAP = 3e-12
LOAD_CAP = 1e-12
OUTPUT_WIRE_CAP = 0.1e-12
O1_WIRE_CAP = 50e-15
# PM is the least margin over the corners. In the two-pole model the corners reach 6 deg below the
# typical margin (ff_hot, 6.8 deg below tt on the extracted core) and 2 deg above it, so the typical
# target is PM + 6 and n is the worst over PM to PM + 8. ss_cold measures 8 deg above tt, but its
# w_t is higher there, and it is not the slowest corner.
PM_SPREAD = (6.0, 2.0)         # deg below and above the typical margin that the corners reach
PAIR_AREA = 90.0               # um2 per device
PAIR_AREA_RANGE = (80.0, 100.0)
RC_WIDTH = 1.41
# At ss_hot the crossover falls to about 0.83 of its tt value and the slew rate with it, so gm1
# and the tail are sized for 10% more GBW than the model needs for TS at tt.
SLOW_CORNER_GBW = 1.1
# Rc is 1.1 times the value that puts its zero on the second pole. The zero then sits below p2,
# and its lead buys back part of the phase that the fold and sampler poles take near the
# crossover. A longer Rc buys more at the cost of its noise.
RC_LEAD = 1.1
FINGER_WIDTH = 20.0
MIN_FINGER_WIDTH = 0.42
MAX_WIDTH = 2000.0             # um, catches a current or factor typed with the wrong prefix

# KIT FIGURES AT TT
MIM_AREA_CAP = 2.0e-15         # F/um2, sw_cap_mim_ca
MIM_DW = 0.15                  # um, sw_cap_mim_dw added to W and L
VT_SLOPE = {"pfet_01v8": 5.856e-3, "nfet_01v8": 3.356e-3}   # V um, sw_mm_vth0
HIGH_PO_SHEET = 325.0          # Ohm, body sheet resistance
HIGH_PO_DL = 0.247             # um added to the body length
HIGH_PO_HEAD = 345.8312        # Ohm um, rhead_ps over (W + 0.1558)
HIGH_PO_HEAD_DW = 0.1558
HIGH_PO_BODY_SLOPE = 2.060e-2  # um, sw_mm_sky130_fd_pr__res_high_po over sqrt(W L)
HIGH_PO_HEAD_SLOPE = 6.300e-2  # um^0.5, sw_mm_sky130_fd_pr__res_generic_po_head over sqrt(W)

# FOLD AS DRAWN
DEGENERATION_V = 0.12          # V across each main sink's resistor
MAIN_SINK = 1.485              # main sink current over I_D1, which its resistor is sized for
SHARE_FRACTION = 0.08          # of each side's sink current, in the common-mode shares (tt hold)
BUDGET_NETLIST = "th_fc_stage.spice"
BUDGET_DEVICES = {"pair": "XMinp", "load": "XMldp", "sink": "XMsinkp", "degeneration": "XRdegp",
                  "share": "XMsinkcp"}


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Key:
    device: str
    length: float | None
    gm_id: float
    current: str


KEYS = {
    "pair": Key("pfet_01v8", None, 2.0 / V_EFF, "id1"),
    "tail": Key("pfet_01v8", 2.0, 8.0, "tail"),
    "pload": Key("pfet_01v8", 4.0, 8.0, "load"),
    "pcasc": Key("pfet_01v8", 0.5, 12.0, "load"),
    "sink": Key("nfet_01v8", 4.0, 8.0, "sink"),
    "ncasc": Key("nfet_01v8", 0.5, 14.0, "load"),
    "drv": Key("nfet_01v8", 0.5, 15.0, "i2"),    # wide, so that one replica finger is a fifth of a side
    "psrc": Key("pfet_01v8", 0.5, 7.0, "i2"),
    "feed": Key("pfet_01v8", 2.0, 8.0, "i2"),      # vbp mirror carrying I2, for the driver replica
    "ocasc": Key("nfet_01v8", 0.5, 14.0, "i2"),    # NMOS cascode carrying I2, for the source replica
}
PASSIVES = {"cc": "cap_mim_m3_1", "rc": "res_high_po", "rdeg": "res_high_po"}


@dataclass(frozen=True)
class Geometry:
    length: float
    width: float
    fingers: int

    def parameters(self):
        area = 0.29 * self.width
        perimeter = 2.0 * (self.width + 0.29 * self.fingers)
        return {"L": dimension(self.length), "W": dimension(self.width),
                "nf": str(self.fingers), "ad": number(area), "as": number(area),
                "pd": number(perimeter), "ps": number(perimeter)}


@dataclass(frozen=True)
class Sized:
    key: str
    device: str
    length: float
    width: float               # um, before rounding
    current: float
    point: gmid.OperatingPoint

    def geometry(self, factor=1.0):
        return mos_geometry(self.length, self.width * factor)

    @property
    def gm(self):
        return self.point.gm_id * self.current


@dataclass(frozen=True)
class Budget:
    beta: float
    gm1: float
    parts: dict                # input-referred sigma of each group, V
    devices: dict              # group: (instances, W um, L um, current A, gm/ID)

    @property
    def total(self):
        return math.sqrt(sum(value * value for value in self.parts.values()))


@dataclass
class Design:
    ts: float
    error: float
    pm_deg: float
    n: float
    beta: float
    cin: float
    gbw: float
    wt: float
    p2: float
    gm1: float
    id1: float
    gm2: float
    i2: float
    c1: float
    c2: float
    rc: float
    rc_length: float
    degeneration: float
    cc_side: float
    devices: dict
    offset: float
    offset_parts: dict


def dimension(value):
    return f"{value:.2f}".rstrip("0").rstrip(".")


def number(value):
    text = f"{value:.4g}"
    return f"{value:.0f}" if "e" in text else text


def fingers_for(width):
    count = math.ceil(width / FINGER_WIDTH - 1e-9)
    return max(2, count + count % 2)


def check_width(width):
    if width > MAX_WIDTH:
        raise SizingError(f"W {width:g} um is above {MAX_WIDTH:g} um, which no device of this design needs")


def finger_geometry(length, width, count, taken):
    """taken of the count equal fingers of a device of width W, so a replica copies one finger."""
    finger = round(width / count, 2)
    if finger < MIN_FINGER_WIDTH:
        raise SizingError(f"W {width:g} um over {count} fingers is below {MIN_FINGER_WIDTH} um per finger")
    check_width(finger * count)
    return Geometry(round(length, 2), round(finger * taken, 2), taken)


def mos_geometry(length, width):
    width = round(width, 2)
    check_width(width)
    fingers = fingers_for(width)
    if width / fingers < MIN_FINGER_WIDTH:
        raise SizingError(f"W {width:g} um over {fingers} fingers is below "
                          f"{MIN_FINGER_WIDTH} um per finger")
    return Geometry(round(length, 2), width, fingers)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$",
                          re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# SECOND STAGE

def second_pole_gm(p2, c1, c2, cc):
    return p2 * (c1 * c2 + cc * (c1 + c2)) / cc


def nulling_resistor(gm2, c2, cc=MILLER_CAP):
    """Rc whose zero 1 / (Cc (Rc - 1/gm2)) lands on the second pole gm2 Cc / (Cc C2 + ...) ~ gm2 / C2."""
    return (cc + c2) / (gm2 * cc)


def degeneration_length(width, resistance):
    """L of a res_high_po of the given W, heads included, for the given resistance."""
    def excess(length):
        return high_po(width, length)[0] - resistance

    if excess(0.5) > 0.0 or excess(1000.0) < 0.0:
        raise SizingError(f"no res_high_po of W {width:g} um gives {resistance:.4g} Ohm")
    return brentq(excess, 0.5, 1000.0, xtol=1e-6)


def second_stage(p2, c2, driver_point, cc=MILLER_CAP, wire=O1_WIRE_CAP):
    c1 = wire
    for _ in range(200):
        gm2 = second_pole_gm(p2, c1, c2, cc)
        i2 = gm2 / driver_point.gm_id
        updated = driver_point.width(i2) * driver_point.cgg_density + wire
        if abs(updated - c1) <= 1e-9 * updated:
            return second_pole_gm(p2, updated, c2, cc), updated
        c1 = updated
    raise SizingError("gm2 and the driver's gate capacitance do not converge: "
                      "C1 grows faster than p2 allows")


# FIRST STAGE

def pair_length(table, gm_id, current):
    def excess(length):
        return table.point(length, gm_id).width(current) * length - PAIR_AREA

    previous = None
    for length in table.lengths:
        try:
            value = excess(float(length))
        except ValueError:
            previous = None
            continue
        if previous is not None and previous[1] < 0.0 <= value:
            return brentq(excess, previous[0], float(length), xtol=1e-6)
        previous = (float(length), value)
    raise SizingError(f"no pair length in {table.path} gives {PAIR_AREA:g} um2 "
                      f"at {current * 1e6:.4g} uA and gm/ID {gm_id:.3g}")


def first_stage(n, ts, table):
    key = KEYS["pair"]
    cin = 0.0
    for _ in range(200):
        beta = SAMPLE_CAP / (SAMPLE_CAP + cin + SUMMING_WIRE_CAP)
        gbw = SLOW_CORNER_GBW * (n / beta + V_STEP / V_EFF) / ts
        gm1 = gbw * MILLER_CAP
        id1 = gm1 / key.gm_id
        length = pair_length(table, key.gm_id, id1)
        point = table.point(length, key.gm_id)
        updated = point.width(id1) * point.cgg_density
        if abs(updated - cin) <= 1e-9 * updated:
            return beta, updated, gbw, gm1, id1
        cin = updated
    raise SizingError("beta and the pair's gate capacitance do not converge")


# OFFSET

def vt_slope(device, width, length):
    slope = VT_SLOPE[device]
    if device == "nfet_01v8":
        # The kit scales the nfet_01v8 mismatch term with its geometry
        # factors on delvto, the pfet_01v8 term is added unscaled.
        slope *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return slope


def pair_sigma(sized):
    shape = sized.geometry()
    area = shape.width * shape.length
    return math.sqrt(2.0) * vt_slope(sized.device, shape.width, shape.length) / math.sqrt(area)


def gm_id_at(table, length, width, current):
    """gm/ID of a device of the given L and W carrying current, from the table's curve at L."""
    density = current / width

    def excess(gm_id):
        return math.log(table.point(length, gm_id).current_density / density)

    previous = None
    for step in range(8, 301):
        gm_id = step * 0.1
        try:
            value = excess(gm_id)
        except ValueError:
            previous = None
            continue
        if previous is not None and previous[1] > 0.0 >= value:
            return brentq(excess, previous[0], gm_id, xtol=1e-6)
        previous = (gm_id, value)
    raise SizingError(f"no gm/ID in {table.path} gives {density * 1e6:.4g} uA/um at L {length:g} um")


def high_po(width, length):
    """Resistance of a res_high_po and its relative mismatch sigma, head and body together."""
    head = HIGH_PO_HEAD / (width + HIGH_PO_HEAD_DW)
    body = HIGH_PO_SHEET * (length + HIGH_PO_DL) / width
    spread = math.hypot(head * HIGH_PO_HEAD_SLOPE / math.sqrt(width),
                        body * HIGH_PO_BODY_SLOPE / math.sqrt(width * length))
    return head + body, spread / (head + body)


def instance_sizes(text, name, device):
    """W, L and nf of the one instance called name, which must be the given kit device."""
    found = []
    for line in text.splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower() == name.lower():
            found.append(tokens)
    if len(found) != 1:
        raise SizingError(f"{BUDGET_NETLIST} holds {len(found)} instances {name}, and one is expected")
    tokens = found[0]
    if f"sky130_fd_pr__{device}" not in (token.lower() for token in tokens):
        raise SizingError(f"{name} is not a {device}")
    values = {}
    for match in PARAMETER.finditer(" ".join(tokens[1:])):
        values[match.group(1).lower()] = spice_value(match.group(3))
    if values.get("w") is None or values.get("l") is None:
        raise SizingError(f"{name} has no numeric W and L")
    return values["w"], values["l"], int(values.get("nf") or 1)


def offset_budget(text, design, tables):
    """Input-referred offset sigma of each group of the drawn fold, from its netlist's sizes."""
    nfet, pfet = tables["nfet_01v8"], tables["pfet_01v8"]
    pair_w, pair_l, _ = instance_sizes(text, BUDGET_DEVICES["pair"], "pfet_01v8")
    load_w, load_l, _ = instance_sizes(text, BUDGET_DEVICES["load"], "pfet_01v8")
    sink_w, sink_l, _ = instance_sizes(text, BUDGET_DEVICES["sink"], "nfet_01v8")
    res_w, res_l, _ = instance_sizes(text, BUDGET_DEVICES["degeneration"], "res_high_po")
    shares = []
    for index in range(1, 100):
        name = f"{BUDGET_DEVICES['share']}{index}"
        if not re.search(rf"^\s*{name}\s", text, re.IGNORECASE | re.MULTILINE):
            break
        shares.append(instance_sizes(text, name, "nfet_01v8"))
    if not shares:
        raise SizingError(f"{BUDGET_NETLIST} has no common-mode share {BUDGET_DEVICES['share']}1")
    if len({(width, length) for width, length, _ in shares}) != 1:
        raise SizingError("the common-mode shares differ in size")
    share_w, share_l, _ = shares[0]

    # Currents: the tail splits into the pair, each main sink carries DEGENERATION_V over its
    # resistor, the shares add their fraction, and the load supplies what the pair does not.
    resistance, resistor_spread = high_po(res_w, res_l)
    sink_current = DEGENERATION_V / resistance
    share_current = sink_current * SHARE_FRACTION / (1.0 - SHARE_FRACTION)
    load_current = sink_current + share_current - design.id1
    if load_current <= 0.0:
        raise SizingError("the sinks carry less than the pair, so the loads would carry no current")

    pair_gm_id = gm_id_at(pfet, pair_l, pair_w, design.id1)
    load_gm_id = gm_id_at(pfet, load_l, load_w, load_current)
    sink_gm_id = gm_id_at(nfet, sink_l, sink_w, sink_current)
    share_gm_id = gm_id_at(nfet, share_l, share_w, share_current / len(shares))
    gm1 = pair_gm_id * design.id1
    sink_gm = sink_gm_id * sink_current
    sink_gain = sink_gm / (1.0 + sink_gm * resistance)
    root2 = math.sqrt(2.0)

    def vt(device, width, length):
        return vt_slope(device, width, length) / math.sqrt(width * length)

    # Each group is the difference of two matched sides, hence the square root of two. Four
    # shares a side add their currents, so their part is that of one share times two.
    parts = {
        "pair": root2 * vt("pfet_01v8", pair_w, pair_l),
        "loads": root2 * vt("pfet_01v8", load_w, load_l) * load_gm_id * load_current / gm1,
        "sinks": root2 * vt("nfet_01v8", sink_w, sink_l) * sink_gain / gm1,
        "degeneration resistors": root2 * resistor_spread * sink_current * resistance * sink_gain / gm1,
        "common-mode shares": (root2 * math.sqrt(len(shares)) * vt("nfet_01v8", share_w, share_l)
                               * share_gm_id * share_current / len(shares) / gm1),
    }
    devices = {
        "pair": (BUDGET_DEVICES["pair"], pair_w, pair_l, design.id1, pair_gm_id),
        "loads": (BUDGET_DEVICES["load"], load_w, load_l, load_current, load_gm_id),
        "sinks": (BUDGET_DEVICES["sink"], sink_w, sink_l, sink_current, sink_gm_id),
        "degeneration resistors": (BUDGET_DEVICES["degeneration"], res_w, res_l, sink_current, None),
        "common-mode shares": (f"{len(shares)} x {BUDGET_DEVICES['share']}", share_w, share_l,
                               share_current, share_gm_id),
    }
    return Budget(design.beta, gm1, parts, devices)


# PASSIVES

def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_AREA_CAP) - MIM_DW, 2)


# SIZING

def typical_margin(least_deg):
    """Typical-corner target of the two-pole model whose corners keep at least least_deg."""
    return least_deg + PM_SPREAD[0]


def worst_coefficient(error, least_deg):
    margins = [least_deg + step * 0.25
               for step in range(int(round((PM_SPREAD[0] + PM_SPREAD[1]) / 0.25)) + 1)]
    return max(settling_model.coefficient(error, pm_deg=margin) for margin in margins)


def size(ts, error, pm_deg, tables):
    """pm_deg is the least phase margin over the corners."""
    n = worst_coefficient(error, pm_deg)
    mos = {"pfet_01v8": tables["pfet_01v8"], "nfet_01v8": tables["nfet_01v8"]}

    beta, cin, gbw, gm1, id1 = first_stage(n, ts, mos["pfet_01v8"])
    wt = beta * gbw
    p2 = settling_model.pole_ratio(typical_margin(pm_deg)) * wt
    c2 = LOAD_CAP + OUTPUT_WIRE_CAP + SAMPLE_CAP * (1.0 - beta)
    driver = KEYS["drv"]
    gm2, c1 = second_stage(p2, c2, mos[driver.device].point(driver.length, driver.gm_id))
    i2 = gm2 / driver.gm_id

    currents = {"id1": id1, "tail": 2.0 * id1, "load": id1, "sink": 2.0 * id1, "i2": i2}
    pair_l = round(pair_length(mos["pfet_01v8"], KEYS["pair"].gm_id, id1), 2)
    devices = {}
    for name, key in KEYS.items():
        length = pair_l if key.length is None else key.length
        point = mos[key.device].point(length, key.gm_id)
        current = currents[key.current]
        devices[name] = Sized(name, key.device, length, point.width(current), current, point)
    pair_area = devices["pair"].geometry().width * pair_l
    if not PAIR_AREA_RANGE[0] <= pair_area <= PAIR_AREA_RANGE[1]:
        raise SizingError(f"pair W L of {pair_area:.1f} um2 is outside "
                          f"{PAIR_AREA_RANGE[0]:g} to {PAIR_AREA_RANGE[1]:g} um2")

    rc = RC_LEAD * nulling_resistor(gm2, c2)
    rc_length = round(tables["res_high_po"].length(rc), 2)
    cc_side = mim_side(MILLER_CAP)

    parts = {"pair": pair_sigma(devices["pair"]),
             "sink": devices["sink"].gm / gm1 * pair_sigma(devices["sink"]),
             "pload": devices["pload"].gm / gm1 * pair_sigma(devices["pload"])}
    offset = math.sqrt(sum(value * value for value in parts.values())) / beta

    degeneration = DEGENERATION_V / (MAIN_SINK * id1)
    return Design(ts, error, pm_deg, n, beta, cin, gbw, wt, p2, gm1, id1, gm2, i2,
                  c1, c2, rc, rc_length, degeneration, cc_side, devices, offset, parts)


# NETLIST WRITER

TAG = re.compile(r"\$\s*size:(\S*)", re.IGNORECASE)
TAG_FORM = re.compile(r"^([a-z0-9_]+)(?:\*([^/@]+)|@([^/]+))?(?:/([0-9]+)(?:x([0-9]+))?)?$")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__(\w+)$", re.IGNORECASE)
MULTIPLIER = re.compile(r"(?<![\w.])(m|mult)\s*=", re.IGNORECASE)
PARAMETER = re.compile(r"(?<![\w.])(W|L|nf|ad|as|pd|ps)(\s*=\s*)(\{[^}]*\}|'[^']*'|[^\s=]+)",
                       re.IGNORECASE)


def tag_scale(tag, factor, current=None, base=None):
    """The factor of a tag, or its current over base, which must be positive and finite."""
    try:
        if factor:
            scale = float(factor)
        elif current:
            scale = spice_number(current) / base
        else:
            scale = 1.0
    except ValueError:
        raise SizingError(f"malformed tag size:{tag}")
    if not (math.isfinite(scale) and scale > 0.0):
        raise SizingError(f"size:{tag} must scale by a positive, finite amount")
    return scale


def tag_parameters(design, tag, device, width=None):
    match = TAG_FORM.match(tag)
    if not match:
        raise SizingError(f"malformed tag size:{tag}")
    name, factor, current, count, taken = match.groups()
    count = None if count is None else int(count)
    taken = count if taken is None else int(taken)
    if count is not None and not 0 < taken <= count:
        raise SizingError(f"size:{tag} must take between 1 and all of its {count} parts")

    if name in PASSIVES:
        if (factor and name != "rdeg") or current or (count is not None and (name != "cc" or taken != count)):
            raise SizingError(f"size:{name} takes no factor, current or share of parts")
        if device != PASSIVES[name]:
            raise SizingError(f"size:{name} is on a {device} line, not {PASSIVES[name]}")
        if name == "cc":
            side = design.cc_side if count is None else mim_side(MILLER_CAP / count)
            return {"W": dimension(side), "L": dimension(side)}
        if name == "rdeg":
            resistance = design.degeneration * tag_scale(tag, factor)
            return {"L": dimension(degeneration_length(width, resistance))}
        return {"L": dimension(design.rc_length)}

    if name not in KEYS:
        raise SizingError(f"unknown size key {name!r}")
    sized = design.devices[name]
    if device != sized.device:
        raise SizingError(f"size:{name} is on a {device} line, not {sized.device}")
    scale = tag_scale(tag, factor, current, sized.current)
    if count is None:
        return sized.geometry(scale).parameters()
    try:
        return finger_geometry(sized.length, sized.width * scale, count, taken).parameters()
    except SizingError as error:
        raise SizingError(f"size:{tag}: {error}") from None


def rewrite_line(line, design):
    body = line.rstrip("\r\n")
    ending = line[len(body):]
    tag = TAG.search(body)
    dollar = body.index("$")
    device_text, comment = body[:dollar], body[dollar:]

    tokens = device_text.split()
    if not tokens or tokens[0][0] not in "xX":
        raise SizingError("size tag on a line that is not a kit device instance")
    models = [KIT_DEVICE.match(token) for token in tokens]
    models = [match.group(1).lower() for match in models if match]
    if len(models) != 1:
        raise SizingError("size tag on a line without exactly one kit device")
    # Copies made with m share one mismatch draw and carry m times the sized current.
    if MULTIPLIER.search(device_text):
        raise SizingError("size tag on a line with m=, which would multiply the sized current")

    width = None
    if models[0] == "res_high_po":
        widths = [spice_value(match.group(3)) for match in PARAMETER.finditer(device_text)
                  if match.group(1).lower() == "w"]
        if len(widths) != 1 or widths[0] is None or widths[0] <= 0.0:
            raise SizingError("a sized res_high_po needs one numeric W")
        width = widths[0]
        if tag.group(1).lower() == "rc" and not math.isclose(width, RC_WIDTH):
            raise SizingError(f"size:rc needs W={RC_WIDTH:g}, the width of the resistor table")
    values = tag_parameters(design, tag.group(1), models[0], width)

    wanted = {name.lower(): value for name, value in values.items()}
    seen = set()

    def substitute(match):
        name = match.group(1).lower()
        if name not in wanted:
            return match.group(0)
        seen.add(name)
        return f"{match.group(1)}{match.group(2)}{wanted[name]}"

    rewritten = PARAMETER.sub(substitute, device_text)
    stripped = rewritten.rstrip()
    gap = rewritten[len(stripped):] or " "
    extra = [f"{name}={value}" for name, value in values.items() if name.lower() not in seen]
    if extra:
        stripped += " " + " ".join(extra)
    return stripped + gap + comment + ending


def spice_value(text):
    try:
        return spice_number(text)
    except ValueError:
        return None


def rewrite_text(text, design, name):
    lines = text.splitlines(keepends=True)
    output = []
    changes = []
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if not TAG.search(line) or stripped.startswith("*"):
            output.append(line)
            continue
        where = f"{name}:{index + 1}"
        following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
        if stripped.startswith("+") or following.startswith("+"):
            raise SizingError(f"{where}: a tagged device must sit on one line, "
                              f"without + continuations")
        try:
            new = rewrite_line(line, design)
        except SizingError as error:
            raise SizingError(f"{where}: {error}") from None
        if new != line:
            changes.append((index + 1, new.rstrip("\r\n")))
        output.append(new)
    return "".join(output), changes


def rewrite_files(paths, design):
    updates = []
    for path in map(Path, paths):
        if not path.is_file():
            raise SizingError(f"{path}: no such netlist")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise SizingError(f"{path}: unreadable netlist ({error})") from None
        new, changes = rewrite_text(text, design, str(path))
        updates.append((path, new, changes))

    # Every file is checked before the first one is written.
    for path, new, changes in updates:
        if changes:
            path.write_text(new)
    return [(path, changes) for path, _, changes in updates]


# REPORT

def engineering(value, unit):
    prefixes = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"),
                (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def report(design):
    rows = [
        ("n", f"{design.n:.4g}", f"ESS {design.error * 100:g} %, worst over PM {design.pm_deg:g} to "
                                     f"{design.pm_deg + sum(PM_SPREAD):g} deg"),
        ("beta", f"{design.beta:.4g}", f"Cin {engineering(design.cin, 'F')}"),
        ("GBW", f"{design.gbw:.4g} rad/s", f"{design.gbw / 2 / math.pi / 1e6:.4g} MHz, "
                                          f"t_s {engineering(design.ts, 's')} with {SLOW_CORNER_GBW:g} "
                                          f"times the GBW for the slow corners"),
        ("w_t", f"{design.wt:.4g} rad/s", "beta GBW"),
        ("p2", f"{design.p2:.4g} rad/s", f"{design.p2 / design.wt:.4g} w_t, "
                                        f"{typical_margin(design.pm_deg):g} deg at tt, PM {design.pm_deg:g} deg "
                                        f"the least over the corners"),
        ("gm1", engineering(design.gm1, "S"), "GBW Cc"),
        ("I_D1", engineering(design.id1, "A"), f"tail {engineering(2 * design.id1, 'A')}"),
        ("gm2", engineering(design.gm2, "S"), "per side"),
        ("I2", engineering(design.i2, "A"), "per side"),
        ("C1", engineering(design.c1, "F"), "driver cgg and wiring"),
        ("C2", engineering(design.c2, "F"), "load, wiring and Cs (1 - beta)"),
        ("Rc", f"{design.rc:.4g} Ohm", f"res_high_po W {RC_WIDTH:g} L {dimension(design.rc_length)} um, "
                                        f"{RC_LEAD:g} (1 + C2/Cc)/gm2"),
        ("R_deg", f"{design.degeneration:.4g} Ohm", f"{DEGENERATION_V:g} V at {MAIN_SINK:g} I_D1 in each main sink"),
        ("Cc", engineering(MILLER_CAP, "F"),
         f"cap_mim_m3_1 {dimension(design.cc_side)} um square, "
         f"{MIM_AREA_CAP * 1e15:g} fF/um2 on (W + {MIM_DW:g}) (L + {MIM_DW:g})"),
    ]
    lines = [f"{name:<6} {value:<16} {note}" for name, value, note in rows]
    lines.append("")
    lines.append(f"{'key':<6} {'device':<10} {'L um':>6} {'W um':>8} {'nf':>3} "
                 f"{'I':>9} {'gm/ID':>6} {'V_GS':>6}")
    for name, sized in design.devices.items():
        shape = sized.geometry()
        lines.append(f"{name:<6} {sized.device:<10} {dimension(shape.length):>6} "
                     f"{dimension(shape.width):>8} {shape.fingers:>3} "
                     f"{engineering(sized.current, 'A'):>9} {sized.point.gm_id:>6.3g} "
                     f"{sized.point.vgs:>6.3f}")
    lines.append("")
    parts = ", ".join(f"{name} {value * 1e3:.3g} mV" for name, value in design.offset_parts.items())
    lines.append(f"offset sigma of the sized devices {design.offset * 1e3:.3g} mV at the output "
                 f"(input-referred {parts})")
    return "\n".join(lines)


def budget_report(budget, path):
    lines = [f"offset sigma of {path}, from the kit's mismatch slopes at tt, output over beta {budget.beta:.3g}",
             f"currents: pair I_D1, main sink {DEGENERATION_V:g} V over its resistor, shares "
             f"{SHARE_FRACTION:.3g} of the sink, load the rest",
             f"{'part':<24} {'devices':<14} {'W um':>7} {'L um':>6} {'I':>9} {'gm/ID':>6} "
             f"{'input':>9} {'output':>9}"]
    for name, value in budget.parts.items():
        instances, width, length, current, gm_id = budget.devices[name]
        ratio = f"{gm_id:>6.3g}" if gm_id is not None else f"{'':>6}"
        lines.append(f"{name:<24} {instances:<14} {dimension(width):>7} {dimension(length):>6} "
                     f"{engineering(current, 'A'):>9} {ratio} {value * 1e3:>6.3f} mV "
                     f"{value / budget.beta * 1e3:>6.3f} mV")
    lines.append(f"{'total':<24} {'':<14} {'':>7} {'':>6} {'':>9} {'':>6} {budget.total * 1e3:>6.3f} mV "
                 f"{budget.total / budget.beta * 1e3:>6.3f} mV")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m portage_hold.size",
                                     description="settling-time sizing of the OTA")
    parser.add_argument("--ts", required=True, help="settling time, e.g. 30n")
    parser.add_argument("--ess", required=True, help="small-signal error in percent")
    parser.add_argument("--pm", required=True, help="phase margin in degrees")
    parser.add_argument("--tables", type=Path, default=gmid.TABLE_DIR)
    parser.add_argument("netlists", nargs="*")
    args = parser.parse_args(argv)

    try:
        ts, ess, pm = (spice_number(value) for value in (args.ts, args.ess, args.pm))
        if ts <= 0.0 or not 0.0 < ess < 100.0 or not 0.0 < pm <= 90.0:
            raise ValueError("need t_s > 0, 0 < ESS < 100 % and 0 < PM <= 90 deg")
        tables = gmid.load_tables(args.tables)
        design = size(ts, ess / 100.0, pm, tables)
        print(report(design))
        results = rewrite_files(args.netlists, design)
        for path in args.netlists:
            if Path(path).name == BUDGET_NETLIST:
                print("")
                print(budget_report(offset_budget(Path(path).read_text(), design, tables), path))
    except (SizingError, gmid.TableError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    print("")
    for path, changes in results:
        if not changes:
            print(f"{path}: unchanged")
        for line_number, text in changes:
            print(f"{path}:{line_number}: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
