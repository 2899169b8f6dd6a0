import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from spice_io import BenchError, read_prints, run_batch

ROOT = Path(__file__).resolve().parent.parent
ALL_BLOCKS = ROOT / "blocks" / "ldo_all.sp"
TOP_CELL = "ldo"
TOP_PINS = ["VIN", "VOUT", "VREF", "EN", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]

GATE_STEP = 1e-3  # V added to the gates of one side
RESISTOR_STEP = 1e-3  # share of one side's value added in series
LIGHT_LOAD = 1e-4
FULL_LOAD = 1e-2
VOUT_NOMINAL = 1.5

# An operating point that differs this much from the settled transient is a different state
# of the self-biased loops, not a numerical error.
STATE_TOLERANCE = 1e-3

# Kit mismatch constants: threshold in mV um, and a resistor's body value in % um
VTH_MV_UM = {
    "sky130_fd_pr__nfet_01v8_lvt": 5.46,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
    "sky130_fd_pr__pfet_01v8": 5.86,
    "sky130_fd_pr__nfet_01v8": 3.36,
}
RESISTOR_PCT_UM = {"sky130_fd_pr__res_high_po": 2.06}

# only to size the series step, which is then measured against a simulated unit
SHEET_OHM = 317
HEAD_OHM_UM = 346

ERROR_WORDS = re.compile(r"^\s*(error|.*\berror:|fatal|.*singular matrix|.*timestep too small|"
                         r".*no convergence)", re.I)


@dataclass
class Group:
    name: str
    label: str
    cell: str
    side_a: object  # an instance-name pattern, or (from port, to port) for a resistor chain
    side_b: object


GROUPS = [
    Group("pair", "input pair", "ldo_erramp", r"xm1a\d+", r"xm1b\d+"),
    Group("load", "first-stage loads", "ldo_erramp", r"xm2a\d*", r"xm2b\d*"),
    Group("rcm", "RCM", "ldo_erramp", "xrcma", "xrcmb"),
    Group("second", "second stage", "ldo_erramp", r"xm3a\d+", r"xm3b\d+"),
    Group("mirror", "mirror lower devices", "ldo_erramp", r"xm4a\d*", r"xm4b\d*"),
    Group("cascode", "mirror cascodes", "ldo_erramp", r"xm5a\d*", r"xm5b\d*"),
    Group("fixed_sink", "X and BAL fixed sinks", "ldo_comp", r"xmsf(\d+[ab])?", r"xmbf(\d+[ab])?"),
    Group("track_sink", "tracking sinks", "ldo_comp", r"xmsr\d+", r"xmbr\d+"),
    Group("cg", "common gate and its copy", "ldo_comp", "xmcg", "xmcgb"),
    Group("psource", "PMOS sources", "ldo_comp", r"xmpa\d+", r"xmpb\d+"),
    Group("pcascode", "PMOS source cascodes", "ldo_comp", "xmca", "xmcb"),
    # the units above and below the trim string; its steps are small and far better matched
    Group("divider", "divider ratio", "ldo_divider", ("TOP", "S40"), ("S0", "VSS")),
]


# NETLIST

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict
    line: str


@dataclass
class Subckt:
    name: str
    ports: list
    header: str
    lines: list


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line opens the netlist: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuits by name, in order, and the lines outside them."""
    subckts, outside, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f".subckt {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports, line, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{line} closes no subcircuit")
            if current.name in subckts:
                raise BenchError(f"{current.name} is defined twice")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise BenchError(f"{current.name} has no .ends")
    return subckts, outside


def parse_instance(line):
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        elif params:
            raise BenchError(f"a node follows the parameters in: {line}")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise BenchError(f"not an instance: {line}")
    return Instance(words[0], positional[:-1], positional[-1], params, line)


def instances(subckt):
    return [parse_instance(line) for line in subckt.lines if line[0] in "xX"]


def plain_number(instance, key, default=None):
    text = instance.params.get(key)
    if text is None:
        if default is None:
            raise BenchError(f"{instance.name} has no {key}")
        return default
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{instance.name}: {key}={text} is not a plain number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{instance.name}: {key}={text} is not a positive size")
    return value


# GROUPS

@dataclass
class Side:
    kind: str  # "gate" or "resistor"
    model: str
    w: float
    l: float
    units: list
    ends: tuple = None  # a resistor chain's two outer nodes

    @property
    def count(self):
        return len(self.units)

    @property
    def unit_sigma(self):
        """One unit's threshold sigma in mV, or value sigma in %."""
        table = VTH_MV_UM if self.kind == "gate" else RESISTOR_PCT_UM
        return table[self.model] / math.sqrt(self.w * self.l)

    @property
    def sigma(self):
        return self.unit_sigma / math.sqrt(self.count)


def kind_of(model):
    if model in VTH_MV_UM:
        return "gate"
    if model in RESISTOR_PCT_UM:
        return "resistor"
    raise BenchError(f"no mismatch constant for {model}")


def side_of(units, where):
    if not units:
        raise BenchError(f"{where} holds no device")
    first = units[0]
    model = first.cell
    kind = kind_of(model)
    w, l = plain_number(first, "w"), plain_number(first, "l")
    for unit in units:
        for key in ("m", "mult", "nf"):
            if plain_number(unit, key, 1.0) != 1.0:
                raise BenchError(f"{unit.name} has {key}={unit.params[key]}; the units must be separate instances")
        if (unit.cell, plain_number(unit, "w"), plain_number(unit, "l")) != (model, w, l):
            raise BenchError(f"{where}: {unit.name} differs from {first.name}, the units must be identical")
    return Side(kind, model, w, l, units)


def chain(devices, start, end, ports):
    """Resistors in series from port start to port end, through no other port."""
    resistors = [device for device in devices if device.cell in RESISTOR_PCT_UM]
    paths = []

    def walk(node, used, path):
        if node == end:
            paths.append(list(path))
            return
        if node != start and node in ports:
            return
        for resistor in resistors:
            if resistor.name in used or node not in resistor.nodes[:2]:
                continue
            a, b = resistor.nodes[:2]
            following = b if node == a else a
            walk(following, used | {resistor.name}, path + [resistor])

    walk(start, frozenset(), [])
    if len(paths) != 1:
        raise BenchError(f"{len(paths)} resistor paths from {start} to {end}, one expected")
    path = paths[0]
    inner = {node for resistor in path for node in resistor.nodes[:2]} - {start, end}
    for node in inner:
        touching = [device.name for device in devices if node in device.nodes]
        if len(touching) != 2:
            raise BenchError(f"{node} between {start} and {end} is not a plain series node ({', '.join(touching)})")
    return path


def pick(subckt, spec):
    devices = instances(subckt)
    if isinstance(spec, tuple):
        start, end = spec
        nodes = {node for device in devices for node in device.nodes}
        for node in spec:
            if node not in subckt.ports and node not in nodes:
                raise BenchError(f"{subckt.name} has no node {node}")
        side = side_of(chain(devices, start, end, set(subckt.ports)), f"{subckt.name} {start} to {end}")
        side.ends = (start, end)
        return side
    pattern = re.compile(spec, re.I)
    units = [device for device in devices if pattern.fullmatch(device.name)]
    side = side_of(units, f"{subckt.name} {spec}")
    if side.kind == "resistor":
        if len(units) != 1:
            raise BenchError(f"{subckt.name} {spec}: a resistor side by name is one instance")
        side.ends = tuple(units[0].nodes[:2])
    return side


def resolve(groups, subckts):
    """Both sides of every group, read from the netlist."""
    found = {}
    for group in groups:
        subckt = subckts.get(group.cell)
        if subckt is None:
            raise BenchError(f"{group.cell} is not in the netlist, so the bench needs the schematic (--schematic)")
        side_a, side_b = pick(subckt, group.side_a), pick(subckt, group.side_b)
        if side_a.kind != side_b.kind:
            raise BenchError(f"{group.name} pairs a {side_a.kind} side with a {side_b.kind} side")
        names = {unit.name for unit in side_a.units} & {unit.name for unit in side_b.units}
        if names:
            raise BenchError(f"{group.name}: {', '.join(sorted(names))} on both sides")
        found[group.name] = (side_a, side_b)
    return found


def estimated_ohm(side):
    return side.count * (SHEET_OHM * side.l / side.w + HEAD_OHM_UM / (side.w + 0.16))


# DECK

def copy_name(group, side):
    return f"{group}_{side}"


def perturb(lines, side, step):
    """Lines of a subcircuit with a step on one side: a gate source, or a series resistor."""
    names = {unit.name for unit in side.units}
    out, added = [], []
    if side.kind == "gate":
        gates = {}
        for line in lines:
            words = line.split()
            if words[0] in names and not line.startswith("."):
                gate = words[2]
                if gate not in gates:
                    gates[gate] = f"contrib_gate{len(gates)}"
                    added.append(f"vcontrib{len(gates)} {gates[gate]} {gate} dc {step:g}")
                words[2] = gates[gate]
                line = " ".join(words)
            out.append(line)
    else:
        outer = side.ends[0]
        done = False
        for line in lines:
            words = line.split()
            if not done and words[0] in names and outer in words[1:3]:
                words[words.index(outer, 1)] = "contrib_series"
                line = " ".join(words)
                done = True
            out.append(line)
        if not done:
            raise BenchError(f"no unit of the side reaches {outer}")
        added.append(f"rcontrib {outer} contrib_series {step:.6g}")
    return out[:1] + added + out[1:]


def copies(groups):
    names = ["base"]
    for group in groups:
        names += [copy_name(group.name, "a"), copy_name(group.name, "b")]
    return names


def upper_blocks(subckts):
    """Blocks that the macro needs and signoff's netlist does not hold, from blocks/ldo_all.sp."""
    extra = {}
    for line in logical_lines(ALL_BLOCKS.read_text()):
        words = line.split()
        if words[0].lower() != ".include":
            continue
        path = ALL_BLOCKS.parent / words[1].strip("'\"")
        defined, _ = parse_netlist(path.read_text())
        for name, subckt in defined.items():
            if name not in subckts and name not in extra:
                extra[name] = subckt
    return extra


def write_decks(folder, header, netlist_text, groups=GROUPS):
    """One deck for the base and one for each side of each group, and what each perturbs."""
    subckts, outside = parse_netlist(netlist_text)
    sides = resolve(groups, subckts)
    every = dict(subckts)
    every.update(upper_blocks(subckts))
    if TOP_CELL not in every:
        raise BenchError(f"no {TOP_CELL} subcircuit in the netlist or the blocks")
    pins = every[TOP_CELL].ports
    if sorted(pin.upper() for pin in pins) != sorted(TOP_PINS):
        raise BenchError(f"{TOP_CELL} has pins {' '.join(pins)}, {' '.join(TOP_PINS)} expected")
    connect = {"VIN": "vin", "VOUT": "vout", "VREF": "vref", "EN": "en", "VSS": "0",
               **{f"TRIM{bit}": f"trim{bit}" for bit in range(5)}}
    blocks = {name: [subckt.header, *subckt.lines, f".ends {name}"] for name, subckt in every.items()}

    decks, steps, units = {}, {}, {}
    for name in copies(groups):
        text = dict(blocks)
        fixtures = []
        if name != "base":
            group_name, _, side_name = name.rpartition("_")
            group = next(group for group in groups if group.name == group_name)
            side = sides[group_name][0 if side_name == "a" else 1]
            steps[name] = RESISTOR_STEP * estimated_ohm(side) if side.kind == "resistor" else GATE_STEP
            text[group.cell] = perturb(text[group.cell], side, steps[name])
            # one unit alone, to measure the series step against
            if side.kind == "resistor":
                units[name] = side
                fixtures = ["vunit unit 0 1", f"xunit unit 0 0 {side.model} w={side.w:g} l={side.l:g}"]

        lines = [f"* output error contributions, {name}, at {os.environ.get('SIGNOFF_CORNER', 'a corner')}",
                 f".include {header}", *outside]
        for block in text.values():
            lines += block
        lines += [
            "vsup sup 0 {vdd}",
            "rsup sup vin 0.5",
            "vref0 ref0 0 {vref}",
            "rref ref0 vref 10k",
            "ven en0 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})",
            "ren en0 en 1k",
            # code 16, the untrimmed divider
            "vtrim trimhigh 0 {vdd}",
            "rtrim4 trimhigh trim4 1k",
            *[f"rtrim{bit} trim{bit} 0 1k" for bit in range(4)],
            f"xdut {' '.join(connect[pin.upper()] for pin in pins)} {TOP_CELL}",
            f"ilight vout 0 dc {LIGHT_LOAD:g} pwl(0 0 1.01u 0 1.02u {LIGHT_LOAD:g})",
            f"istep vout 0 dc 0 pwl(0 0 12u 0 13u {FULL_LOAD - LIGHT_LOAD:g})",
            *fixtures,
            ".save v(vout)" + (" i(vunit)" if fixtures else ""),
            ".control",
            "set numdgt=10",
            "option reltol=1e-6 vntol=1e-9 abstol=1e-15",
            "op",
            "let light = v(vout)",
            "print light",
        ]
        if fixtures:
            lines += ["let unit = 1/abs(i(vunit))", "print unit"]
        lines += [f"alter istep dc = {FULL_LOAD - LIGHT_LOAD:g}", "op", "let full = v(vout)", "print full",
                  # the settled transient, as benches/dc.sp runs it, checks the operating point's state
                  "option reltol=1e-4 vntol=1e-6 abstol=1e-12",
                  "tran 10n 22u",
                  "meas tran tlight avg v(vout) from=10u to=12u",
                  "meas tran tfull avg v(vout) from=20u to=22u",
                  "print tlight tfull",
                  ".endc", ".end"]
        path = Path(folder) / f"contrib_{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        decks[name] = path
    return decks, sides, steps, units


def run_ngspice(deck):
    return run_batch(deck, ERROR_WORDS)


# FIGURES

def figures(values, groups, sides, steps):
    """Gains and output sigmas of every group from each copy's printed output voltages."""
    base = values["base"]
    worst_state = max(abs(found[kind] - found[f"t{kind}"])
                      for found in values.values() for kind in ("light", "full"))
    if worst_state > STATE_TOLERANCE:
        raise BenchError(f"an operating point is {worst_state * 1e3:.2f} mV from its transient, so it is "
                         "not the regulating state")

    out = {"vout_light_v": base["light"], "vout_full_v": base["full"],
           "error_light_mv": (base["light"] - VOUT_NOMINAL) * 1e3,
           "error_full_mv": (base["full"] - VOUT_NOMINAL) * 1e3,
           "load_shift_mv": (base["full"] - base["light"]) * 1e3,
           "state_error_mv": worst_state * 1e3}
    totals = {"light": 0.0, "full": 0.0}
    for group in groups:
        side_a, side_b = sides[group.name]
        unit = "mv" if side_a.kind == "gate" else "pct"
        out[f"{group.name}_units_a"] = side_a.count
        out[f"{group.name}_units_b"] = side_b.count
        out[f"{group.name}_w_um"] = side_a.w
        out[f"{group.name}_l_um"] = side_a.l
        out[f"{group.name}_sigma_{unit}"] = math.hypot(side_a.sigma, side_b.sigma)
        for kind in ("light", "full"):
            gains = []
            for side_name, side in zip("ab", (side_a, side_b)):
                key = copy_name(group.name, side_name)
                if side.kind == "gate":
                    step = steps[key] * 1e3  # mV at the gates
                else:
                    step = steps[key] / (side.count * values[key]["unit"]) * 100  # % of the side's value
                gains.append((values[key][kind] - base[kind]) * 1e3 / step)
            sigma = math.hypot(gains[0] * side_a.sigma, gains[1] * side_b.sigma)
            out[f"{group.name}_gain_a_{kind}"] = gains[0]
            out[f"{group.name}_gain_b_{kind}"] = gains[1]
            out[f"{group.name}_gain_{kind}"] = (gains[0] - gains[1]) / 2
            out[f"{group.name}_out_{kind}_mv"] = sigma
            totals[kind] += sigma ** 2
    out["total_light_mv"] = math.sqrt(totals["light"])
    out["total_full_mv"] = math.sqrt(totals["full"])
    return out


def simulate(decks, units):
    values = {}
    for name, deck in decks.items():
        names = ["light", "full", "tlight", "tfull"] + (["unit"] if name in units else [])
        values[name] = read_prints(run_ngspice(deck), names)
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"contrib: {missing} is not set, so this is not a signoff run")

    try:
        decks, sides, steps, units = write_decks(folder, header, netlist.read_text())
        values = simulate(decks, units)
        results = figures(values, GROUPS, sides, steps)
    except (BenchError, OSError) as error:
        sys.exit(f"contrib: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
