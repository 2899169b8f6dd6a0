import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "blocks" / name for name in
            ("ldo_core.sp", "ldo_erramp.sp", "ldo_comp.sp", "ldo_divider.sp", "ldo_slew.sp")]
OUTPUT = ROOT / "build" / "gds" / "ldo_core.gds"
TOP = "ldo_core"
PORTS = ["VIN", "VSS", "VREF", "VOUT", "GATE", "NBIAS", "X", "SDN", "SUP", "FB",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
# ldo_slew shares device names with ldo_comp, so the plan names its devices with their
# instance (xslew.xmpd), and a bare name means a device outside it.
SCOPES = ["xslew"]

# PLACEMENT PLAN
# Rows from the bottom up. An item is an instance, one part of a split
# instance ("xmsf.1", "xslew.xmqa.1"), or a dummy shaped like a named instance ("dummy:xm1a1").
# A list of instances is one diffusion, a finger each, with neighbours sharing
# a source or drain strip. A tuple of two instances is one diffusion of two fingers
# that share their middle strip, each finger with its own gate contact, the first on
# the left and the second on the right. A list of resistors is one bar whose steps
# share their contact heads. Every device of the netlists must be placed here.
# The common gates share a row with their sinks so that X stays in one channel,
# and every PMOS on GATE sits in the two rows just above it.


def interleave(pattern, first, second):
    """Unit names in the order of a pattern of A and B."""
    first, second = iter(first), iter(second)
    return [next(first) if side == "A" else next(second) for side in pattern]


# TRIM
# The string is one bar of forty steps on shared heads, at the top of the divider's
# rows between two dummy steps, and the switch tree stands in the row above it. The
# tree is drawn in order: each pair of switches shares the node they feed and stands
# between the two subtrees that feed it, so a tree node spans only its own subtree,
# the leaves stand over their taps, and FB is the middle strip of the root pair, one
# row below the input pair. The code inverters share the path's rows.
TRIM_BITS = 5
STEPS = [f"xs{k}" for k in range(40, 0, -1)]  # from S40 at the left to S0


def tree(level=TRIM_BITS, index=0):
    """Switch pairs of the subtree that feeds node (level, index), in order."""
    if level == 0:
        return []
    pair = (f"xw{level - 1}_{2 * index}", f"xw{level - 1}_{2 * index + 1}")
    return tree(level - 1, 2 * index) + [pair] + tree(level - 1, 2 * index + 1)


INVERTERS_P = [(f"xip{bit}", f"xbp{bit}") for bit in range(TRIM_BITS)]
INVERTERS_N = [(f"xin{bit}", f"xbn{bit}") for bit in range(TRIM_BITS)]


def trim_names():
    names = STEPS + INVERTERS_P + INVERTERS_N + tree()
    return {unit for name in names for unit in (name if isinstance(name, tuple) else [name])}


# Two units on one drain strip belong to one side, so the units go in pairs.
# The sinks are ABBA in pairs, a common centroid on each side of xmrd. Thirteen
# sources a side cannot be symmetric, so the pairs alternate with a lone unit at
# each end, which leaves the two centroids 0.37 um apart.
SINKS_X = [f"xmsr{k}" for k in range(1, 17)]
SINKS_BAL = [f"xmbr{k}" for k in range(1, 17)]
SOURCES_A = [f"xmpa{k}" for k in range(1, 14)]
SOURCES_B = [f"xmpb{k}" for k in range(1, 14)]

ROWS = [
    ("cg_resistor_1", ["xry.1", "xrrf.1"]),
    ("cg_resistor_2", ["xry.2", "xrrf.2"]),
    ("cg_resistor_3", ["xry.3", "xrrf.3"]),
    ("filter", ["xrrf.4", "xrrf.5"]),
    ("divider_dummy_low", ["dummy:xr1", "dummy:xrcma"]),
    ("divider_a1", ["xr3", "xrcma.1"]),
    ("divider_b1", ["xr1", "xrcmb.1"]),
    ("divider_a2", ["xr4", "xrcmb.2"]),
    ("divider_b2", ["xr2", "xrcma.2"]),
    ("divider_a3", ["xr5", "dummy:xrcma"]),
    ("divider_dummy_high", ["dummy:xr1", "xrsb"]),
    ("trim_string", ["dummy:xs40", STEPS, "dummy:xs40"]),
    ("trim_tree", tree()),
    ("pair_low", [["xm4a1", "xm4a2"], ["xm4b1", "xm4b2"], ["xm4b3", "xm4b4"], ["xm4a3", "xm4a4"],
                  "dummy:xm1a1", "xm1b3", "xm1a3", "xm1a4", "xm1b4", "dummy:xm1a1",
                  "xm0", "xm0r", "xm0t", "xmtd"]),
    ("pair_high", ["xm5a", "xm5b",
                   "dummy:xm1a1", "xm1a1", "xm1b1", "xm1b2", "xm1a2", "dummy:xm1a1",
                   "xmp1", "xmpn", "xmcn", "xmfs", "xmfc", "xmfb"]),
    ("common_gate", ["xmcgr", "xmcgb", "xmcg",
                     interleave("AABBBBAAAABBBBAA", SINKS_X[:8], SINKS_BAL[:8]),
                     "xmrd",
                     interleave("AABBBBAAAABBBBAA", SINKS_X[8:], SINKS_BAL[8:]),
                     "xmsf.1", "xmbf.1", "xmsf.2", "xmbf.2"]),
    ("pmos_sources", ["xmtr", "xmrep", "xmlim", "xmca.1", "xmcb.1", "xmca.2", "xmcb.2", "xmcd",
                      interleave("ABBAABBAABBAA", SOURCES_A[:7], SOURCES_B[:6]),
                      "xmpd",
                      interleave("BBAABBAABBAAB", SOURCES_A[7:], SOURCES_B[6:]),
                      "xmp2", "xmp3"]),
    ("second_stage", ["dummy:xm3a1", "xm3a1", "xm3b1", "xm3a2", "xm3b2", "xm3a3", "xm3b3",
                      ["xm2a2", "xm2a1"], ["xm2b2", "xm2b1"], ["xm2b3", "xm2b4"], ["xm2a3", "xm2a4"],
                      "xm3a4", "xm3b4", "xm3a5", "xm3b5", "dummy:xm3a1",
                      "xm6b", "xm6c", "xmr3", "xmr1", "xmr2"]),
]

# Wide devices take the widest fingers their row allows. The load-tracking
# balance, and with it the rejection, moves with the finger width inside the
# 7 um model bin. PMOS fingers stay under 14.3 um so that every p-diffusion is
# within 15 um of the n-tap above it (LU.3).
FINGERS = {  # gate fingers in one diffusion
    "xmtr": 5,
    "xmlim": 2,
    "xmcg": 10,
    "xmcgb": 10,
    "xmca": 2,
    "xmcb": 2,
    "xmr1": 2,
    "xmr2": 2,
}

PARTS = {  # parallel islands of a MOS, or series segments of a resistor
    "xmsf": 2,
    "xmbf": 2,
    "xmca": 2,
    "xmcb": 2,
    "xrcma": 2,
    "xrcmb": 2,
    "xrrf": 5,
    "xry": 3,
}

# LARGE-SIGNAL PATH
# ldo_slew sits in two rows above the second stage, its PMOS row next to the other
# PMOS on GATE. Matched devices share a diffusion where their gates allow, and sit
# side by side where they do not: the steering pair is ABBA in halves, the replicas
# of the pass stand together, and each diode sits by the device it mirrors into.
ROWS += [
    ("path_pmos", ["xslew.xmsw", "xslew.xms3", "xslew.xmru", "xslew.xmur",
                   "xslew.xmuo", "xslew.xmpu",
                   ["xslew.xmdd", "xslew.xmdm"],
                   ["xslew.xmus", "xslew.xmut1", "xslew.xmut2"],
                   ["xslew.xmb3", "xslew.xmb2"], "xslew.xcb1", "xslew.xms1",
                   "xslew.xmo1", "xslew.xmi4", "xslew.xmi2", *INVERTERS_P]),
    ("path_nmos", ["xslew.xmqa.1", "xslew.xmqb.1", "xslew.xmqb.2", "xslew.xmqa.2",
                   "xslew.xms2", "xslew.xms4", ["xslew.xmo2", "xslew.xmo3"],
                   "xslew.xmpd", "xslew.xmto",
                   ["xslew.xmsd", "xslew.xmtd1", "xslew.xmtd2", "xslew.xmb1"],
                   "xslew.xmcd", "xslew.xmb4", "xslew.xmb5", "xslew.xcb2",
                   ["xslew.xmud", "xslew.xmum"],
                   "xslew.xmi1", "xslew.xmi3", *INVERTERS_N]),
]
FINGERS.update({"xslew.xmqa": 2, "xslew.xmqb": 2, "xslew.xmpd": 2,
                "xslew.xmsw": 2, "xslew.xms3": 2, "xslew.xmru": 2})
PARTS.update({"xslew.xmqa": 2, "xslew.xmqb": 2})

# TRIM ROUTING
# The tree's sources and drains are wired in the string's channel below it, together
# with the taps, and only its gates rise into its own channel, where the code lines
# run. A code line at VIN beside a tree node or FB carries the supply into the
# feedback, which cost 5 dB of rejection at 1 MHz while both shared one channel. In
# the string's channel the taps, the tree nodes and FB take the lowest tracks, and
# VSS follows after a spare track. The trim's own nets choose their columns after the
# rest, so that the other rows keep theirs, and a code line rises by its inverter.
QUIET_CHANNELS = ["trim_string"]
STRIPS_BELOW = ["trim_tree"]  # rows whose sources and drains are wired in the channel below
TREE_ROW = "trim_tree"  # a code line's column stands by its pins outside this row's channel
ALIGN = {"trim_tree": "trim_string"}  # row whose islands stand each on one step of the other's chain
# The foot of the string, on xr3 at the left end of its row, rises at the left edge
# of the core, so that its long run lies in the string's own channel and not beside
# D1A in the divider's, and its column has a neighbour on one side only.
EDGE_COLUMNS = [("xr3", 0)]  # device and terminal

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

# RULES, nm
GRID = 5
ISLAND_GAP = 800
RES_GAP = 1000
ROW_LEFT = 1200
TRACK_PITCH = 500
TRACK_WIDTH = 300
COLUMN_PITCH = 800
GATE_PAD = -400  # gate contact, left of the diffusion
TAP_LOW = 650  # tap strip above the tallest gate bar of a row
TAP_HIGH = 1100
RES_HEAD = 2080  # resistor end: 2 um contact and 0.08 um poly each side
SHARED_HEAD = 2160  # head between two steps of a chain, 0.08 um of poly each side
WIDE_BIN = 7000  # lower edge of the kit's widest MOS model bin

MODELS = {
    "sky130_fd_pr__nfet_01v8": ("nmos", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("nmos", True),
    "sky130_fd_pr__pfet_01v8": ("pmos", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("pmos", True),
    "sky130_fd_pr__res_high_po": ("res", False),
}


class PlanError(Exception):
    pass


# NETLIST

@dataclass
class Device:
    name: str  # hierarchical, e.g. xamp.xm1a1
    model: str
    nets: list
    w: int
    l: int

    @property
    def kind(self):
        return MODELS[self.model][0]

    @property
    def lvt(self):
        return MODELS[self.model][1]


def spice_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise PlanError(f"{path.name}: continuation with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in spice_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subcircuits[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(words)
    return subcircuits


def to_nm(value, what):
    try:
        number = float(value)
    except ValueError:
        raise PlanError(f"{what} = {value} is not a plain number of um") from None
    nm = round(number * 1000)
    if abs(nm - number * 1000) > 1e-6 or nm % GRID:
        raise PlanError(f"{what} = {value} um is off the {GRID} nm grid")
    return nm


def flatten(subcircuits, name, nets, prefix, devices):
    ports, body = subcircuits[name]
    local = dict(zip(ports, nets))
    for words in body:
        instance = words[0].lower()
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                positional.append(word)
        *pins, cell = positional
        cell = cell.lower()
        mapped = [local.get(pin, prefix + pin) for pin in pins]
        if cell in subcircuits:
            flatten(subcircuits, cell, mapped, f"{prefix}{instance}.", devices)
            continue
        if cell not in MODELS:
            raise PlanError(f"{prefix}{instance}: {cell} cannot be drawn in the core")
        if params.get("m", "1") not in ("1", "1.0"):
            raise PlanError(f"{prefix}{instance}: m= is not drawn; use separate instances")
        full = prefix + instance
        devices[full] = Device(full, cell, mapped, to_nm(params["w"], f"{full} w"),
                               to_nm(params["l"], f"{full} l"))


def read_devices():
    subcircuits = read_subcircuits(NETLISTS)
    if TOP not in subcircuits:
        raise PlanError(f"no subcircuit {TOP} in the block netlists")
    ports = subcircuits[TOP][0]
    if [port.upper() for port in ports] != PORTS:
        raise PlanError(f"{TOP} ports are {' '.join(ports)}, the layout labels {' '.join(PORTS)}")
    devices = {}
    flatten(subcircuits, TOP, ports, "", devices)
    for device in devices.values():
        rail = rail_of(device.kind)
        if device.nets[-1] != rail:
            raise PlanError(f"{device.name}: body on {device.nets[-1]}, the layout ties it to {rail}")
    return devices


# PLAN CHECK

@dataclass
class Item:
    device: Device
    part: int  # 0 for a whole device
    parts: int
    dummy: bool


def plan_name(device):
    """The name of a device in the plan: its own name, or with its instance inside a scope."""
    words = device.name.split(".")
    return ".".join(words[-2:]) if len(words) > 1 and words[-2] in SCOPES else words[-1]


def split_part(name):
    base, _, part = name.rpartition(".")
    return (base, part) if base and part.isdigit() else (name, "")


def resolve(devices, name):
    name = name.lower()
    if name in devices:
        return devices[name]
    matches = [key for key, device in devices.items() if plan_name(device) == name]
    if len(matches) > 1:
        raise PlanError(f"plan name {name} is ambiguous: {', '.join(matches)}")
    if not matches:
        raise PlanError(f"{name} is in the placement plan but not in the netlist")
    return devices[matches[0]]


def plan_item(devices, name, row_name, placed):
    if name.startswith("dummy:"):
        device = resolve(devices, name[6:])
        return Item(device, 0, PARTS.get(name[6:], 1), True)
    base, part = split_part(name)
    device = resolve(devices, base)
    parts = PARTS.get(base, 1)
    if parts > 1 and not part:
        raise PlanError(f"{name} is split in {parts}; place {base}.1 to {base}.{parts}")
    if part and not 1 <= int(part) <= parts:
        raise PlanError(f"{name}: {base} has parts 1 to {parts}")
    index = int(part) if part else 0
    key = (device.name, index)
    if key in placed:
        raise PlanError(f"{name} is placed twice (rows {placed[key]} and {row_name})")
    placed[key] = row_name
    return Item(device, index, parts, False)


def check_plan(devices):
    placed = {}
    rows = []
    for row_name, names in ROWS:
        items = []
        for name in names:
            if isinstance(name, (list, tuple)):
                items.append(type(name)(plan_item(devices, unit, row_name, placed) for unit in name))
            else:
                items.append(plan_item(devices, name, row_name, placed))
        flat = [unit for item in items
                for unit in (item if isinstance(item, (list, tuple)) else [item])]
        kinds = {unit.device.kind for unit in flat}
        if len(kinds) != 1:
            raise PlanError(f"row {row_name} mixes {' and '.join(sorted(kinds))}")
        rows.append((row_name, kinds.pop(), items))
    missing = []
    for device in devices.values():
        base = plan_name(device)
        parts = PARTS.get(base, 1)
        wanted = [(device.name, 0)] if parts == 1 else [(device.name, k) for k in range(1, parts + 1)]
        missing += [f"{base}.{k}" if k else base for name, k in wanted if (name, k) not in placed]
    if missing:
        raise PlanError("in the netlist but not in the placement plan: " + ", ".join(missing))
    for name in list(FINGERS) + list(PARTS):
        resolve(devices, name)
    return rows


# DRAWING

class Shapes:
    """Boxes and pins of one row, with y from the row's base."""

    def __init__(self):
        self.boxes = []
        self.pins = []
        self.top = 0
        self.steps = None  # centres of the steps of the row's first resistor chain

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))


@dataclass
class Pin:
    net: str
    x: int
    y: int  # where the stub starts
    role: str = "strip"  # strip, gate, rail or head
    top: int = 0  # where a stub from the channel below ends


def snap(value):
    return value // GRID * GRID


def spread(length, size, space):
    """Offsets of equal cuts centred along a length."""
    count = max((length + space) // (size + space), 0)
    if count == 0:
        return []
    start = snap((length - count * size - (count - 1) * space) // 2)
    return [start + k * (size + space) for k in range(count)]


def rail_of(kind):
    return "VIN" if kind == "pmos" else "VSS"


def mos_fingers(item):
    device = item.device
    fingers = FINGERS.get(plan_name(device), 1)
    total = fingers * item.parts
    finger_w = device.w // total
    if finger_w * total != device.w or finger_w % GRID:
        raise PlanError(f"{device.name}: w {device.w / 1000} um does not split into "
                        f"{total} fingers on the {GRID} nm grid")
    if finger_w < 420:
        raise PlanError(f"{device.name}: fingers of {finger_w / 1000} um are under 0.42 um")
    # The load-tracking ratios were set with the wide devices in the widest model
    # bin. Fingers below it change the mirror ratios and so the output at full load.
    if device.w >= WIDE_BIN > finger_w:
        raise PlanError(f"{device.name}: fingers of {finger_w / 1000} um leave the "
                        f"{WIDE_BIN / 1000} um model bin of the {device.w / 1000} um device")
    return fingers, finger_w


def draw_mos(shapes, item, x0):
    device = item.device
    fingers, w = mos_fingers(item)
    l = device.l
    rail = rail_of(device.kind)
    drain, gate, source = (rail, rail, rail) if item.dummy else device.nets[:3]
    strips = [source if strip % 2 == 0 else drain for strip in range(fingers + 1)]
    return draw_island(shapes, device, w, strips, gate, x0)


def check_sharing(units, same_gate=True):
    first = units[0].device
    for unit in units:
        device = unit.device
        if unit.dummy or unit.parts > 1 or FINGERS.get(plan_name(device), 1) > 1:
            raise PlanError(f"{device.name}: only whole one-finger devices can share a diffusion")
        if (device.model, device.w, device.l) != (first.model, first.w, first.l) or \
                (same_gate and device.nets[1] != first.nets[1]):
            raise PlanError(f"{device.name} differs from {first.name} in model, size or gate "
                            "and cannot share its diffusion")


def shared_strips(units):
    """Strip nets of units in one diffusion, each sharing a strip with the next."""
    check_sharing(units)
    first = units[0].device
    for left, right in ((first.nets[2], first.nets[0]), (first.nets[0], first.nets[2])):
        strips = [left, right]
        for unit in units[1:]:
            drain, _, source = unit.device.nets[:3]
            if strips[-1] == source:
                strips.append(drain)
            elif strips[-1] == drain:
                strips.append(source)
            else:
                break
        else:
            return strips
    names = " ".join(plan_name(unit.device) for unit in units)
    raise PlanError(f"{names}: neighbours share no source or drain net")


def draw_shared(shapes, units, x0):
    device = units[0].device
    return draw_island(shapes, device, mos_fingers(units[0])[1], shared_strips(units),
                       device.nets[1], x0)


def draw_pair(shapes, units, x0):
    """Two fingers on a shared middle strip, gated from the left and from the right."""
    if len(units) != 2:
        raise PlanError("a pair of fingers holds two devices")
    check_sharing(units, same_gate=False)
    left, right = (unit.device for unit in units)
    shared = {left.nets[0], left.nets[2]} & {right.nets[0], right.nets[2]}
    if len(shared) != 1:
        raise PlanError(f"{left.name} and {right.name} do not share exactly one source or drain net")
    middle = shared.pop()
    outer_left = left.nets[2] if left.nets[0] == middle else left.nets[0]
    outer_right = right.nets[2] if right.nets[0] == middle else right.nets[0]
    length, w = draw_island(shapes, left, mos_fingers(units[0])[1],
                            [outer_left, middle, outer_right], left.nets[1], x0,
                            right_gate=right.nets[1])
    return length - GATE_PAD + 200, w


def draw_island(shapes, device, w, strips, gate, x0, right_gate=None):
    fingers = len(strips) - 1
    l = device.l
    length = fingers * l + (fingers + 1) * 290
    shapes.box(DIFF, x0, 0, x0 + length, w)
    implant = PSDM if device.kind == "pmos" else NSDM
    shapes.box(implant, x0 - 125, -125, x0 + length + 125, w + 125)
    if device.lvt:
        shapes.box(LVTN, x0 + 110, -180, x0 + length - 110, w + 180)

    # source and drain strips
    cuts = spread(w - 120, 170, 170)
    li0, li1 = 60 + cuts[0] - 80, 60 + cuts[-1] + 170 + 80
    mcons = spread(li1 - li0, 170, 190)
    for strip, net in enumerate(strips):
        xc = x0 + strip * (l + 290) + 145
        for offset in cuts:
            shapes.box(LICON, xc - 85, 60 + offset, xc + 85, 230 + offset)
        shapes.box(LI, xc - 85, li0, xc + 85, li1)
        for offset in mcons:
            shapes.box(MCON, xc - 85, li0 + offset, xc + 85, li0 + offset + 170)
        shapes.pins.append(Pin(net, xc, li0 + mcons[0] - 60, top=li0 + mcons[-1] + 230))

    # gates, joined above the diffusion, contacted on the left
    bar0, bar1 = w + 150, w + 480
    for finger in range(fingers):
        gx = x0 + 290 + finger * (l + 290)
        shapes.box(POLY, gx, -130, gx + l, bar0)
    xg = x0 + GATE_PAD
    if right_gate is None:
        shapes.box(POLY, xg - 135, bar0, x0 + length - 290, bar1)
        gate_contact(shapes, xg, bar0, bar1, gate)
        return length, w
    # the second finger turns right to its own contact
    xr = x0 + length - GATE_PAD
    shapes.box(POLY, xg - 135, bar0, x0 + 290 + l, bar1)
    shapes.box(POLY, x0 + length - 290 - l, bar0, xr + 135, bar1)
    gate_contact(shapes, xg, bar0, bar1, gate)
    gate_contact(shapes, xr, bar0, bar1, right_gate)
    return length, w


def gate_contact(shapes, xg, bar0, bar1, gate):
    shapes.box(LICON, xg - 85, bar0 + 80, xg + 85, bar1 - 80)
    shapes.box(LI, xg - 100, bar0, xg + 100, bar1)
    shapes.box(MCON, xg - 85, bar0 + 80, xg + 85, bar1 - 80)
    shapes.box(NPC, xg - 185, bar0 - 20, xg + 185, bar1 + 20)
    shapes.pins.append(Pin(gate, xg, bar0 + 20, "gate"))


def draw_taps(shapes, kind, height, x1):
    """Tap strip above the gate bars, tied to the rail at both ends."""
    t0, t1 = height + TAP_LOW, height + TAP_HIGH
    shapes.box(TAP, 0, t0, x1, t1)
    implant = NSDM if kind == "pmos" else PSDM
    shapes.box(implant, -125, t0 - 125, x1 + 125, t1 + 125)
    for offset in spread(x1 - 240, 170, 170):
        shapes.box(LICON, 120 + offset, t0 + 140, 290 + offset, t1 - 140)
    shapes.box(LI, 40, t0 + 140, x1 - 40, t1 - 140)
    for xs in (300, x1 - 300):
        shapes.box(MCON, xs - 85, t0 + 140, xs + 85, t1 - 140)
        shapes.pins.append(Pin(rail_of(kind), xs, t0 + 80, "rail"))
    shapes.top = t1 + 125
    if kind == "pmos":
        shapes.box(NWELL, -180, -180, x1 + 180, t1 + 180)
        shapes.top = t1 + 180


def resistor_nets(item):
    device = item.device
    if item.dummy:
        return ["VSS", "VSS"]
    chain = [device.nets[0]]
    chain += [f"{device.name}.segment{k}" for k in range(1, item.parts)]
    chain.append(device.nets[1])
    if item.parts == 1:
        return chain
    return chain[item.part - 1:item.part + 1]


def rpm_margin(w):
    # RPM is at least 1.27 um wide, more than 0.2 um around a narrow bar
    return max(200, -(-(1270 - w) // (2 * GRID)) * GRID)


def draw_res(shapes, item, x0, rpm_low, rpm_high):
    device = item.device
    w, l = device.w, device.l // item.parts
    if l * item.parts != device.l or l % GRID:
        raise PlanError(f"{device.name}: l {device.l / 1000} um does not split into "
                        f"{item.parts} segments on the {GRID} nm grid")
    rows = spread(w - 500, 190, 520)
    if not rows:
        raise PlanError(f"{device.name}: w {w / 1000} um is too narrow for the end contacts")
    length = l + 2 * RES_HEAD
    shapes.box(POLY, x0, 0, x0 + length, w)
    shapes.box(POLYRES, x0 + RES_HEAD, 0, x0 + RES_HEAD + l, w)
    shapes.box(NPC, x0 - 95, -95, x0 + length + 95, w + 95)
    shapes.box(PSDM, x0 - 110, -110, x0 + length + 110, w + 110)
    shapes.box(RPM, x0 - 200, rpm_low, x0 + length + 200, rpm_high)
    shapes.top = max(shapes.top, rpm_high)
    nets = resistor_nets(item)
    for end, head in enumerate((x0, x0 + length - RES_HEAD - 80)):
        draw_head(shapes, head, w, rows, nets[end])
    return length, w


def draw_head(shapes, head, w, rows, net):
    """Contacts, li and metal1 of a resistor head whose contacts start 80 nm after head."""
    for offset in rows:
        shapes.box(LICON, head + 80, 250 + offset, head + 2080, 440 + offset)
    shapes.box(LI, head, 0, head + 2160, w)
    for cy in spread(w - 60, 170, 190):
        for cx in spread(2100, 170, 190):
            shapes.box(MCON, head + 30 + cx, 30 + cy, head + 200 + cx, 200 + cy)
    shapes.box(MET1, head + 30, 30, head + 2130, w - 30)
    if net:
        shapes.pins.append(Pin(net, head + 1080, w // 2, "head"))


def draw_chain(shapes, units, x0, rpm_low, rpm_high, uses):
    """Resistors in series on one bar, neighbours on one shared head."""
    first = units[0].device
    for unit in units:
        device = unit.device
        if unit.dummy or unit.parts > 1:
            raise PlanError(f"{device.name}: only whole resistors can share a head")
        if (device.model, device.w) != (first.model, first.w):
            raise PlanError(f"{device.name} differs from {first.name} in model or width")
        # Magic's xhrpoly stops 80 nm short of the marker at each contact, and P+ poly.1a
        # asks for 0.35 um of it, so a step under 0.51 um fails DRC
        if device.l < 510:
            raise PlanError(f"{device.name}: l {device.l / 1000} um is too short to share its heads")
    for before, after in zip(units, units[1:]):
        if before.device.nets[1] != after.device.nets[0]:
            raise PlanError(f"{after.device.name} does not follow {before.device.name} in series")
    w = first.w
    rows = spread(w - 500, 190, 520)
    if not rows:
        raise PlanError(f"{first.name}: w {w / 1000} um is too narrow for the end contacts")

    # A head gets a pin only where its net leaves the chain.
    inside = {}
    for unit in units:
        for net in unit.device.nets[:2]:
            inside[net] = inside.get(net, 0) + 1

    def pinned(net):
        return net if uses[net] > inside[net] or net in PORTS else None

    x = x0 + RES_HEAD
    draw_head(shapes, x0, w, rows, pinned(first.nets[0]))
    if shapes.steps is None:
        shapes.steps = []
    for index, unit in enumerate(units):
        shapes.box(POLYRES, x, 0, x + unit.device.l, w)
        shapes.steps.append(x + unit.device.l // 2)
        x += unit.device.l
        if index < len(units) - 1:
            draw_head(shapes, x, w, rows, pinned(unit.device.nets[1]))
            x += SHARED_HEAD
    draw_head(shapes, x - 80, w, rows, pinned(units[-1].device.nets[1]))
    x1 = x + RES_HEAD
    shapes.box(POLY, x0, 0, x1, w)
    shapes.box(NPC, x0 - 95, -95, x1 + 95, w + 95)
    shapes.box(PSDM, x0 - 110, -110, x1 + 110, w + 110)
    shapes.box(RPM, x0 - 200, rpm_low, x1 + 200, rpm_high)
    shapes.top = max(shapes.top, rpm_high)
    return x1 - x0, w


def draw_row(kind, items, uses, centres=None):
    """A row from ROW_LEFT, or with each island centred on one of centres."""
    shapes = Shapes()
    x = ROW_LEFT
    if kind == "res":
        # One RPM height for the whole row. Bars of two widths would otherwise
        # leave a neck under the RPM width rule where the gap between them is filled.
        if any(isinstance(item, tuple) for item in items):
            raise PlanError("resistors cannot share a diffusion")
        units = [unit for item in items for unit in (item if isinstance(item, list) else [item])]
        rpm_low = min(-rpm_margin(unit.device.w) for unit in units)
        rpm_high = max(unit.device.w + rpm_margin(unit.device.w) for unit in units)
        for item in items:
            if isinstance(item, list):
                length, w = draw_chain(shapes, item, x, rpm_low, rpm_high, uses)
            else:
                length, w = draw_res(shapes, item, x, rpm_low, rpm_high)
            x += length + RES_GAP
        shapes.right = x - RES_GAP
        return shapes
    height = 0
    for index, item in enumerate(items):
        if centres is not None:
            x = centred(item, x, centres[index] if index < len(centres) else None)
        if isinstance(item, list):
            length, w = draw_shared(shapes, item, x)
        elif isinstance(item, tuple):
            length, w = draw_pair(shapes, item, x)
        else:
            length, w = draw_mos(shapes, item, x)
        height = max(height, w + 480)
        x += length + ISLAND_GAP
    shapes.right = x - ISLAND_GAP + 600
    draw_taps(shapes, kind, height - 480, shapes.right)
    return shapes


def centred(item, x, centre):
    """Left end of an island centred on centre, no further left than x."""
    unit = item[0] if isinstance(item, (list, tuple)) else item
    fingers = len(item) if isinstance(item, (list, tuple)) else mos_fingers(item)[0]
    if centre is None:
        raise PlanError(f"{plan_name(unit.device)}: no step left to stand under")
    x0 = snap(centre - (fingers * unit.device.l + (fingers + 1) * 290) // 2)
    if x0 < x:
        raise PlanError(f"{plan_name(unit.device)}: the islands are wider than the steps they stand under")
    return x0


# ROUTING
# Every pin rises in metal1 to its net's metal2 track in the channel above
# its row. A net in several channels gets a metal3 column through them.

@dataclass
class Channel:
    pins: list  # of the row below and, in down, of the row above
    down: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)  # net -> [track, x0, x1]
    tracks: int = 0
    y0: int = 0

    def track_y(self, track):
        return self.y0 + 300 + TRACK_WIDTH // 2 + track * TRACK_PITCH

    @property
    def height(self):
        return 600 + TRACK_WIDTH + max(self.tracks - 1, 0) * TRACK_PITCH


def check_stubs(channel):
    """Stubs from the rows below and above must not meet in the channel."""
    for pin in channel.down:
        for other in channel.pins:
            if other not in channel.down and abs(other.x - pin.x) < 400 and other.net != pin.net:
                raise PlanError(f"stubs of {pin.net} and {other.net} meet at x = {pin.x / 1000} um")


def choose_columns(channels, width, late=(), targets=None):
    """One metal3 column a net, near the median of its pins or at its target. Nets in
    late choose after the rest."""
    targets = targets or {}
    reach = {}
    for index, channel in enumerate(channels):
        for pin in channel.pins:
            reach.setdefault(pin.net, []).append((index, pin.x))
    columns = {}
    taken = []
    spans = {net: (min(i for i, _ in hits), max(i for i, _ in hits))
             for net, hits in reach.items() if len({i for i, _ in hits}) > 1}
    for net in sorted(spans, key=lambda n: (n in late, spans[n][0] - spans[n][1])):
        low, high = spans[net]
        xs = sorted(x for _, x in reach[net])
        target = targets.get(net, xs[len(xs) // 2])
        candidates = sorted(range(COLUMN_PITCH // 2, width, COLUMN_PITCH // 2),
                            key=lambda x: abs(x - target))
        for x in candidates:
            if all(abs(x - other) >= COLUMN_PITCH or high < lo or low > hi
                   for other, lo, hi in taken):
                break
        else:
            raise PlanError(f"no free column for {net}")
        taken.append((x, low, high))
        columns[net] = (x, low, high)
    return columns


def assign_tracks(channels, columns, quiet=()):
    """Pack tracks per channel. In a channel of quiet, the source, drain and resistor
    nets come first, and the gates and rails follow after a spare track."""
    for index, channel in enumerate(channels):
        spans = {}
        for pin in channel.pins:
            spans.setdefault(pin.net, []).append(pin.x)
        for net, (x, low, high) in columns.items():
            if net in spans:
                spans[net].append(x)
        groups = [sorted(spans.items(), key=lambda item: min(item[1]))]
        if index in quiet:
            near = {pin.net for pin in channel.pins
                    if pin.role in ("strip", "head") and pin.net not in ("VIN", "VSS")}
            groups = [[item for item in groups[0] if item[0] in near],
                      [item for item in groups[0] if item[0] not in near]]
        first = 0
        for group in groups:
            ends = []
            for net, xs in group:
                x0, x1 = min(xs) - 250, max(xs) + 250
                if x1 - x0 < 1000:
                    x0, x1 = x0 - (1000 - (x1 - x0)) // 2, x0 + 1000
                for track, end in enumerate(ends):
                    if end + 200 <= x0:
                        ends[track] = x1
                        break
                else:
                    track = len(ends)
                    ends.append(x1)
                channel.nets[net] = [first + track, snap(x0), snap(x1)]
            if ends:
                first += len(ends) + 1
        channel.tracks = first - 1 if first else 0


def terminals(device):
    return device.nets[:2] if device.kind == "res" else device.nets[:3]


def route(devices, rows):
    """Rows drawn at the origin, their channels with tracks, and the columns."""
    uses = {}
    for device in devices.values():
        for net in terminals(device):
            uses[net] = uses.get(net, 0) + 1
    drawn = {}
    for name, kind, items in rows:
        centres = drawn[ALIGN[name]].steps if name in ALIGN else None
        drawn[name] = draw_row(kind, items, uses, centres)
    drawn = list(drawn.values())
    names = [name for name, _, _ in rows]
    down = [[pin for pin in shapes.pins if name in STRIPS_BELOW and pin.role == "strip"]
            for name, shapes in zip(names, drawn)]
    down.append([])
    channels = [Channel([pin for pin in shapes.pins if pin not in own] + above, above)
                for shapes, own, above in zip(drawn, down, down[1:])]
    width = max(shapes.right for shapes in drawn)
    for channel in channels:
        check_stubs(channel)

    # trim nets
    trim = {device.name for device in devices.values()
            if plan_name(device) in trim_names()}
    inner = {net for device in devices.values() if device.name in trim for net in terminals(device)}
    outer = {net for device in devices.values() if device.name not in trim
             for net in terminals(device)}
    late = inner - outer
    tree_row = names.index(TREE_ROW)
    targets = {}
    for net in late:
        xs = sorted(pin.x for index, channel in enumerate(channels) if index != tree_row
                    for pin in channel.pins if pin.net == net)
        if xs:
            targets[net] = xs[len(xs) // 2]
    for name, terminal in EDGE_COLUMNS:
        targets[resolve(devices, name).nets[terminal]] = 0
    quiet = {names.index(name) for name in QUIET_CHANNELS}
    columns = choose_columns(channels, width, late, targets)
    assign_tracks(channels, columns, quiet)
    return drawn, channels, columns


def build(devices):
    rows = check_plan(devices)
    canvas = db.Layout()
    canvas.dbu = 0.001
    top = canvas.create_cell(TOP)
    regions = {}

    def add(layer, box):
        regions.setdefault(layer, db.Region()).insert(box)

    drawn, channels, columns = route(devices, rows)

    # rows and channels from the bottom up
    base = 0
    for shapes, channel in zip(drawn, channels):
        for layer, box in shapes.boxes:
            add(layer, box.moved(0, base))
        channel.y0 = base + shapes.top + 300
        above = channel.y0 + channel.height + 500
        for pin in channel.pins:
            ty = channel.track_y(channel.nets[pin.net][0])
            if pin in channel.down:
                add(MET1, db.Box(pin.x - 130, ty - 160, pin.x + 130, above + pin.top))
            else:
                add(MET1, db.Box(pin.x - 130, base + pin.y, pin.x + 130, ty + 160))
            add(VIA1, db.Box(pin.x - 75, ty - 75, pin.x + 75, ty + 75))
        for net, (track, x0, x1) in channel.nets.items():
            ty = channel.track_y(track)
            add(MET2, db.Box(x0, ty - TRACK_WIDTH // 2, x1, ty + TRACK_WIDTH // 2))
        base = above

    # columns
    for net, (x, low, high) in columns.items():
        ys = [channels[i].track_y(channels[i].nets[net][0])
              for i in range(low, high + 1) if net in channels[i].nets]
        for ty in ys:
            add(VIA2, db.Box(x - 100, ty - 100, x + 100, ty + 100))
        add(MET3, db.Box(x - 200, min(ys) - 200, x + 200, max(ys) + 200))

    # port labels on the first track of each port
    for port in PORTS:
        for channel in channels:
            if port in channel.nets:
                track, x0, x1 = channel.nets[port]
                text = db.Text(port, db.Trans(db.Point(snap((x0 + x1) // 2), channel.track_y(track))))
                top.shapes(canvas.layer(*MET2_LABEL)).insert(text)
                break
        else:
            raise PlanError(f"port {port} has no wire in the layout")

    # merge, and close implant and well gaps under their spacing rules
    closing = {NWELL: 640, NSDM: 190, PSDM: 190, LVTN: 190, RPM: 420, NPC: 140}
    for layer, region in regions.items():
        region = region.merged()
        if layer in closing:
            region = region.sized(closing[layer]).sized(-closing[layer])
        top.shapes(canvas.layer(*layer)).insert(region)
    return canvas


def main():
    try:
        devices = read_devices()
        layout = build(devices)
    except PlanError as error:
        sys.exit(f"ldo_core layout: {error}")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(devices)} devices")


if __name__ == "__main__":
    main()
