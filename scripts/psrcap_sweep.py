import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import simrecords as sr

PSRCAP_PF = [0, 1, 2, 4, 6, 8, 10, 15, 20]
CFF_FACTORS = [0, 0.5, 0.75, 1.25, 1.5]
BAND_HZ = (1e6, 5e6)
SPOT_MHZ = (1, 2, 5)
CURVE_TABLE_HZ = (1e5, 3e5, 1e6, 2e6, 5e6, 1e7, 3e7)
SUPPLY_V = 1.8
CORNER = "tt"
# the undershoot binds at the fast, hot corner with high passives, which the sign-off keeps
UNDERSHOOT_CORNERS = ("tt", "ff_hot_rchigh")
# held over the stability row for mismatch, whose sigma at 0.1 mA is about 1.8 degrees (make mismatch)
DESIGN_MARGIN_DEG = 3

INSTANCE = re.compile(r"^(?P<name>x\S+)\s+(?P<nodes>\S+\s+\S+)\s+(?P<model>\S+)(?P<params>.*)$", re.IGNORECASE)


# MIM MODEL

def param_expression(text, name, values):
    """Nominal value of a .param whose braces hold numbers and known parameters.

    The kit adds its Monte Carlo term after the braces. It is dropped here, which is
    right only because every deck that signoff writes sets MC_PR_SWITCH to 0."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise sr.RecordError(f"no .param {name} found")
    expression = match[1]
    for key, value in values.items():
        expression = re.sub(rf"\b{key}\b", repr(value), expression)
    if not re.fullmatch(r"[-+*/(). \deE]+", expression):
        raise sr.RecordError(f".param {name} = {match[1]} holds an unknown name")
    return eval(expression, {"__builtins__": {}})


class MimModel:
    """cap_mim_m3_1 as signoff includes it, C = ca (w + dw) (l + dw) with no edge term."""

    def __init__(self, run_deck):
        deck = Path(run_deck).read_text()
        switches = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, re.MULTILINE))
        if float(switches.get("MC_PR_SWITCH", "1")) != 0:
            raise sr.RecordError(f"{run_deck} runs with process variation on")
        values = {"corner_factor": float(switches.get("corner_factor", "1"))}

        includes = re.findall(r"^\.include\s+(\S+)", deck, re.MULTILINE)
        parameters = [name for name in includes if re.search(r"parameters_cap_\w+\.spice$", name)]
        models = [name for name in includes if name.endswith("models_capacitors.spice")]
        if len(parameters) != 1 or len(models) != 1:
            raise sr.RecordError(f"{run_deck} does not include exactly one capacitor parameter and model file")

        body = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", Path(models[0]).read_text(),
                         re.DOTALL | re.IGNORECASE)
        if not body or "w+sw_cap_mim_dw*1e6" not in body[1] or "sw_cap_mim_ca*wc*lc" not in body[1]:
            raise sr.RecordError(f"cap_mim_m3_1 in {models[0]} no longer has the form C = ca (w + dw) (l + dw)")

        text = Path(parameters[0]).read_text()
        self.area_pf = param_expression(text, "sw_cap_mim_ca", values) * 1e12  # pF per um2
        self.dw_um = param_expression(text, "sw_cap_mim_dw", values) * 1e6

    def pf(self, size):
        if size is None:
            return 0.0
        width, length = size
        return self.area_pf * (width + self.dw_um) * (length + self.dw_um)

    def resize(self, size, target_pf):
        """w and l scaled together to the target value on a 0.01 um grid, or None for no capacitor."""
        if target_pf <= 0:
            return None
        width, length = size
        a = width * length
        b = self.dw_um * (width + length)
        c = self.dw_um ** 2 - target_pf / self.area_pf
        scale = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
        return round(width * scale, 2), round(length * scale, 2)


# BLOCK COPIES

def find_instance(text, name):
    for line in text.splitlines():
        match = INSTANCE.match(line.strip())
        if match and match["name"].lower() == name.lower():
            return match
    raise sr.RecordError(f"no instance {name} found")


def read_size(text, name):
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", find_instance(text, name)["params"]))
    try:
        return float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise sr.RecordError(f"{name} has no numeric w and l") from None


def with_size(text, name, size):
    """The block text with one instance resized, or removed for None."""
    match = find_instance(text, name)
    lines = []
    for line in text.splitlines():
        if line.strip() != match.group(0):
            lines.append(line)
        elif size is not None:
            params = re.sub(r"\bw\s*=\s*\S+", f"w={size[0]:g}", match["params"])
            params = re.sub(r"\bl\s*=\s*\S+", f"l={size[1]:g}", params)
            lines.append(f"{match['name']} {match['nodes']} {match['model']}{params}")
    return "\n".join(lines) + "\n"


def size_text(size):
    return "removed" if size is None else f"{size[0]:g} x {size[1]:g}"


# REJECTION CURVES

def read_curves(path):
    """Frequencies and the bench's three rejection curves (macro, ldo_reg, without Cff)."""
    freqs, curves = sr.read_wrdata(path, 3)
    return freqs, tuple(curves)


def at_frequency(freqs, values, freq):
    """Value at freq, linear in log frequency between points."""
    if not freqs[0] <= freq <= freqs[-1]:
        raise sr.RecordError(f"{freq:g} Hz lies outside the curve")
    for index in range(1, len(freqs)):
        if freqs[index] >= freq:
            low, high = freqs[index - 1], freqs[index]
            share = math.log(freq / low) / math.log(high / low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def band_worst(freqs, values, band=BAND_HZ):
    """Least rejection over the band, its ends included."""
    low, high = band
    inside = [value for freq, value in zip(freqs, values) if low < freq < high]
    return min(inside + [at_frequency(freqs, values, low), at_frequency(freqs, values, high)])


# KEEP RULE

def verdict(point, margin_deg, undershoot_mv):
    misses = []
    if min(point["pm"].values()) < margin_deg:
        misses.append("margin")
    if point["undershoot_mv"] > undershoot_mv:
        misses.append("undershoot")
    return misses


def pick(points, margin_deg, undershoot_mv):
    """The point of highest worst-case rejection that holds the margin at every load and the undershoot."""
    held = [point for point in points if not verdict(point, margin_deg, undershoot_mv)]
    return max(held, key=lambda point: point["worst_db"]) if held else None


# RUNS

class Sweep:
    def __init__(self, out, jobs):
        self.out = sr.ROOT / out
        self.jobs = jobs
        config = sr.load_config(sr.CONFIG)
        self.files = {}
        for cell in ("ldo_psrcap", "ldo_ccap"):
            path, own_entry = sr.schematic_of(config, cell)
            if own_entry:
                raise sr.RecordError(f"{sr.CONFIG} gives {cell} a [[cell]] entry, so a generated configuration "
                                     "can't point it at a resized copy")
            self.files[cell] = path
        self.text = {cell: (sr.ROOT / path).read_text() for cell, path in self.files.items()}
        self.psrcap = read_size(self.text["ldo_psrcap"], "xc1")
        self.cff = read_size(self.text["ldo_ccap"], "xcff")

        rows = {row["name"]: row for row in config["spec"]}
        self.row_margin_deg = rows["stability"]["min"]
        self.margin_deg = self.row_margin_deg + DESIGN_MARGIN_DEG
        self.loads = rows["stability"]["at"]["iload"]
        self.undershoot_mv = rows["undershoot"]["max"]
        # the stability row holds at every corner, so the margin is the least over them
        self.corners = [corner["name"] for corner in config["corner"]]
        self.points = {}
        self.kinds = set()
        self.mim = None

    def point(self, psrcap, cff):
        """Set up one point; its simulations run in run()."""
        key = (psrcap, cff)
        if key not in self.points:
            label = f"xc1_{size_text(psrcap).replace(' ', '')}_xcff_{size_text(cff).replace(' ', '')}"
            folder = self.out / label
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "ldo_psrcap.sp").write_text(with_size(self.text["ldo_psrcap"], "xc1", psrcap))
            (folder / "ldo_ccap.sp").write_text(with_size(self.text["ldo_ccap"], "xcff", cff))
            relative = folder.relative_to(sr.ROOT)
            config = f'include = "{sr.CONFIG}"\n\n'
            config += sr.toml_table("cell", {"name": "ldo_psrcap", "schematic": f"{relative}/ldo_psrcap.sp"})
            config += "\n" + sr.toml_table("cell", {"name": "ldo_ccap", "schematic": f"{relative}/ldo_ccap.sp"})
            (folder / "sweep.toml").write_text(config)
            self.points[key] = {"label": label, "folder": folder, "config": relative / "sweep.toml",
                                "psrcap": psrcap, "cff": cff, "pm": {}}
        return self.points[key]

    def run(self, points):
        loads = ",".join(f"{load:g}" for load in self.loads)
        tasks = []
        for point in points:
            if "worst_db" not in point:
                tasks += [(point, "psr", f"vdd={SUPPLY_V:g}", CORNER)]
                tasks += [(point, "loop", f"iload={loads}", corner) for corner in self.corners]
                tasks += [(point, "loadstep", None, corner) for corner in UNDERSHOOT_CORNERS]
        with ThreadPoolExecutor(self.jobs) as pool:
            list(pool.map(lambda task: self.simulate(*task), tasks))
        if self.mim is None:
            self.mim = MimModel(next(points[0]["folder"].glob("psr/spec/psr/*/run.sp")))
        for point in points:
            print(f"{point['label']}: worst {point['worst_db']:.2f} dB, undershoot {point['undershoot_mv']:.0f} mV, "
                  + ", ".join(f"pm {point['pm'][load]:.1f} deg at {load:g} A" for load in self.loads), flush=True)

    def simulate(self, point, bench, at, corner):
        name = bench if corner == CORNER else f"{bench}_{corner}"
        out = point["folder"] / name
        figures, _ = sr.simulate(point["config"], [bench], out.relative_to(sr.ROOT), corner, at=at,
                                 log=point["folder"] / f"{name}.log")
        self.kinds |= sr.netlists(out.relative_to(sr.ROOT))
        lines = {where: values for (name, where, mismatch), values in figures.items()
                 if name == bench and not mismatch}

        if bench == "loop":
            for where, values in lines.items():
                load = float(re.search(r"iload=(\S+)", where)[1])
                point["pm"][load] = min(point["pm"].get(load, math.inf), values["pm_deg"][0])
            if sorted(point["pm"]) != sorted(self.loads):
                raise sr.RecordError(f"{point['label']}: loop printed loads {sorted(point['pm'])}")
            return

        if len(lines) != 1:
            raise sr.RecordError(f"{point['label']}: expected one line of {bench} figures, found {len(lines)}")
        values = next(iter(lines.values()))
        if bench == "loadstep":
            point.setdefault("undershoot", {})[corner] = values["undershoot_mv"][0]
            if len(point["undershoot"]) == len(UNDERSHOOT_CORNERS):
                point["undershoot_mv"] = max(point["undershoot"].values())
            return

        curves = list(out.glob("spec/psr/*/psr_curves.txt"))
        if len(curves) != 1:
            raise sr.RecordError(f"expected one psr_curves.txt under {out}, found {len(curves)}")
        freqs, (macro, without_psrcap, without_cff) = read_curves(curves[0])
        point.update(curves=(freqs, macro, without_psrcap, without_cff),
                     worst_db=band_worst(freqs, macro),
                     db={freq: values[f"psr_{freq}meg_db"][0] for freq in SPOT_MHZ})


# RECORD

def table(points, sweep, best, present):
    chosen = pick(points, sweep.margin_deg, sweep.undershoot_mv)
    rows = []
    for point in points:
        misses = verdict(point, sweep.margin_deg, sweep.undershoot_mv)
        status = "misses " + " and ".join(misses) if misses else "holds"
        if point is chosen:
            status = "kept" if point is best else "best of this sweep"
        if point is present:
            status += ", present"
        rows.append([f"{sweep.mim.pf(point['psrcap']):.2f}", size_text(point["psrcap"]),
                     f"{sweep.mim.pf(point['cff']):.2f}", size_text(point["cff"]),
                     f"{point['worst_db']:.2f}", *(f"{point['db'][freq]:.2f}" for freq in SPOT_MHZ),
                     *(f"{point['pm'][load]:.1f}" for load in sweep.loads),
                     " / ".join(f"{point['undershoot'][corner]:.0f}" for corner in UNDERSHOOT_CORNERS), status])
    return rows


def choice_text(name, chosen, key, present_size, mim):
    if chosen is None:
        return f"No point of this sweep holds both the margin and the undershoot, so it names no value of {name}.\n\n"
    value = f"{mim.pf(chosen[key]):.2f} pF ({size_text(chosen[key])} um)"
    if chosen[key] == present_size:
        return f"This sweep keeps {name} at {value}, which is the present value.\n\n"
    return f"This sweep keeps {name} at {value}, which is not the present value.\n\n"


def point_text(point, mim):
    return (f"ldo_psrcap at {mim.pf(point['psrcap']):.2f} pF with Cff at {mim.pf(point['cff']):.2f} pF, "
            f"{point['worst_db']:.2f} dB worst from 1 to 5 MHz, {min(point['pm'].values()):.1f} degrees of "
            f"least margin and {point['undershoot_mv']:.0f} mV of undershoot at worst")


def write_record(path, sweep, present, psrcap_points, cff_sweeps, chosen_psrcap, plot):
    mim = sweep.mim
    loads = ", ".join(f"{load * 1e3:g}" for load in sweep.loads) + " mA"
    header = ["psrcap (pF)", "xc1 (um)", "Cff (pF)", "xcff (um)", "worst 1-5 MHz (dB)",
              *(f"{freq} MHz (dB)" for freq in SPOT_MHZ),
              *(f"PM {load * 1e3:g} mA (deg)" for load in sweep.loads), f"undershoot {' / '.join(UNDERSHOOT_CORNERS)} (mV)", "status"]
    text = "Gate capacitor and Cff sweep\n============================\n\n"
    text += sr.generated_note("make sweep", "scripts/psrcap_sweep.py")
    text += (
        "ldo_psrcap (xc1) and Cff (xcff in ldo_ccap) are resized in copies of their blocks, and every other "
        f"block is the project's. Every bench runs {sr.netlist_text(sweep.kinds)}. Each point runs the psr "
        f"bench at tt, {SUPPLY_V:g} V and 10 mA, the loop bench with its ideal current-sink load at {loads} at "
        f"every corner ({', '.join(sweep.corners)}), and the loadstep bench (0.1 to 10 mA in 1 us) at "
        f"{' and '.join(UNDERSHOOT_CORNERS)}, the corners where the undershoot is read and where it comes "
        "closest to its limit. A margin in the tables is the least over the corners. The rejection is the "
        "macro's. Its worst case over 1 to 5 MHz is taken from the bench's curve, with the band ends "
        "interpolated in log frequency.\n\n"
        "The values in pF follow from w and l through the kit's cap_mim_m3_1 model at tt, as signoff "
        f"includes it: C = ca (w + dw) (l + dw) with ca = {mim.area_pf * 1e3:.3g} fF/um2 (sw_cap_mim_ca) and "
        f"dw = {mim.dw_um:.3g} um (sw_cap_mim_dw). A resized capacitor keeps its aspect ratio.\n\n"
        "We keep the point with the highest worst-case rejection over 1 to 5 MHz among those whose phase "
        f"margin is {sweep.margin_deg:g} degrees or more at every load of the stability row ({loads}), that is "
        f"the row's {sweep.row_margin_deg:g} degrees and {DESIGN_MARGIN_DEG:g} degrees for mismatch, and "
        f"whose undershoot is within the {sweep.undershoot_mv:g} mV limit at both corners. The present blocks have xc1 at "
        f"{size_text(sweep.psrcap)} um ({mim.pf(sweep.psrcap):.2f} pF) and xcff at {size_text(sweep.cff)} um "
        f"({mim.pf(sweep.cff):.2f} pF).\n\n")

    every = list({id(point): point for point in psrcap_points + [p for _, points, _ in cff_sweeps for p in points]}
                 .values())
    best = pick(every, sweep.margin_deg, sweep.undershoot_mv)
    text += "Result\n------\n\n"
    text += f"The present design gives {point_text(present, mim)}.\n\n"
    if best is None:
        text += "No point of either sweep holds both the margin and the undershoot.\n\n"
    elif best is present:
        text += "Over every point of both sweeps the keep rule picks the present design.\n\n"
    else:
        text += (f"Over every point of both sweeps the keep rule picks {point_text(best, mim)}. This is not "
                 f"the present design, whose worst-case rejection is {best['worst_db'] - present['worst_db']:.2f} dB "
                 "lower. The blocks are not changed by this record.\n\n")

    bare = pick(every, sweep.row_margin_deg, sweep.undershoot_mv)
    if bare is not best and bare is not None:
        text += (f"With the row's {sweep.row_margin_deg:g} degrees alone the rule would pick {point_text(bare, mim)}, "
                 f"{bare['worst_db'] - present['worst_db']:.2f} dB more than the present design in the worst case.\n\n")

    text += "Gate capacitor\n--------------\n\n"
    text += "Cff stays at its present size while ldo_psrcap is swept. A value of 0 pF means that xc1 is removed.\n\n"
    text += sr.rst_table(header, table(psrcap_points, sweep, best, present)) + "\n"
    text += choice_text("ldo_psrcap", chosen_psrcap, "psrcap", sweep.psrcap, mim)

    for at_psrcap, points, chosen in cff_sweeps:
        title = f"Cff at {mim.pf(at_psrcap):.2f} pF of ldo_psrcap"
        text += f"{title}\n{'-' * len(title)}\n\n"
        reason = "the present value" if at_psrcap == sweep.psrcap else "the value that the gate capacitor sweep keeps"
        text += (f"Cff is scaled from 0 to 1.5 times its present value with ldo_psrcap at {reason}. "
                 "A value of 0 pF means that xcff is removed.\n\n")
        text += sr.rst_table(header, table(points, sweep, best, present)) + "\n"
        text += choice_text("Cff", chosen, "cff", sweep.cff, mim)

    text += "Rejection curves\n----------------\n\n"
    text += (f".. image:: ../{Path(plot).name}\n\n"
             f"The curves are from the psr bench at tt, {SUPPLY_V:g} V and 10 mA with the present blocks. The "
             "bench prints three of them: the macro, ldo_reg (the macro without ldo_psrcap), and the macro "
             "with Cff returned to a filtered copy of VIN (without Cff's injection). The fourth is the last of "
             "these at the 0 pF point of the gate capacitor sweep, so neither capacitor acts in it. The plot "
             "is drawn by ``make plot-psr`` (scripts/plots.py) from the same run.\n\n")
    curves = curve_set(present, psrcap_points[0])
    text += sr.rst_table(["Frequency (MHz)", *(f"{name} (dB)" for name, _ in curves[1:])],
                         [[f"{freq / 1e6:g}", *(f"{at_frequency(curves[0][1], values, freq):.2f}"
                                                for _, values in curves[1:])] for freq in CURVE_TABLE_HZ]
                         + [["worst 1 to 5", *(f"{band_worst(curves[0][1], values):.2f}"
                                               for _, values in curves[1:])]])
    sr.write_file(path, text)


def curve_set(present, no_psrcap):
    freqs, macro, without_psrcap, without_cff = present["curves"]
    none_freqs, _, _, without_either = no_psrcap["curves"]
    if none_freqs != freqs:
        raise sr.RecordError("the 0 pF point has another frequency grid")
    return [("frequency", freqs), ("macro", macro), ("without ldo_psrcap", without_psrcap),
            ("without Cff", without_cff), ("without either", without_either)]


def by_value(points, value):
    return sorted({id(point): point for point in points}.values(), key=value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--record", default="doc/records/psrcap_sweep.rst")
    parser.add_argument("--plot", default="doc/psr_curves.png")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    sweep = Sweep(args.out, args.jobs)
    present = sweep.point(sweep.psrcap, sweep.cff)
    sweep.run([present])

    psrcap_points = [sweep.point(sweep.mim.resize(sweep.psrcap, value), sweep.cff) for value in PSRCAP_PF]
    psrcap_points = by_value(psrcap_points + [present], lambda point: sweep.mim.pf(point["psrcap"]))
    sweep.run(psrcap_points)
    chosen_psrcap = pick(psrcap_points, sweep.margin_deg, sweep.undershoot_mv)

    cff_at = [sweep.psrcap]
    if chosen_psrcap and chosen_psrcap is not present:
        cff_at.append(chosen_psrcap["psrcap"])
    cff_sweeps = []
    for at_psrcap in cff_at:
        points = [sweep.point(at_psrcap, sweep.mim.resize(sweep.cff, factor * sweep.mim.pf(sweep.cff)))
                  for factor in CFF_FACTORS] + [sweep.point(at_psrcap, sweep.cff)]
        points = by_value(points, lambda point: sweep.mim.pf(point["cff"]))
        sweep.run(points)
        cff_sweeps.append((at_psrcap, points, pick(points, sweep.margin_deg, sweep.undershoot_mv)))

    curves = curve_set(present, psrcap_points[0])
    data = {"title": f"Supply rejection at tt, {SUPPLY_V:g} V, 10 mA, {sr.netlist_text(sweep.kinds)}",
            "band_hz": BAND_HZ, "freqs": curves[0][1], "curves": {name: values for name, values in curves[1:]}}
    (sweep.out / "psr_curves.json").write_text(json.dumps(data))
    write_record(sr.ROOT / args.record, sweep, present, psrcap_points, cff_sweeps, chosen_psrcap, args.plot)
    print(f"wrote {args.record} and {Path(args.out) / 'psr_curves.json'}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"psrcap sweep: {error}")
