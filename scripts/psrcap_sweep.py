import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import simrecords as sr

PSRCAP_PF = [0, 1, 2, 4, 6, 8, 10, 15, 20]
CFF_FACTORS = [0, 0.5, 0.75, 1.0, 1.25, 1.5]
BAND_HZ = (1e6, 5e6)
SUPPLY_V = 1.8
CORNER = "tt"

# typical cap_mim_m3_1 coefficients of the kit, per um2 and per um of edge
MIM_AREA_PF = 2.0e-3
MIM_EDGE_PF = 0.19e-3

INSTANCE = re.compile(r"^(?P<name>x\S+)\s+(?P<nodes>\S+\s+\S+)\s+(?P<model>\S+)(?P<params>.*)$", re.IGNORECASE)


# CAPACITOR SIZES

def mim_pf(size):
    if size is None:
        return 0.0
    width, length = size
    return MIM_AREA_PF * width * length + 2 * MIM_EDGE_PF * (width + length)


def resize(size, target_pf):
    """Scale w and l together to the target value, on a 0.01 um grid; None for no capacitor."""
    if target_pf <= 0:
        return None
    width, length = size
    area = MIM_AREA_PF * width * length
    edge = 2 * MIM_EDGE_PF * (width + length)
    scale = (-edge + math.sqrt(edge * edge + 4 * area * target_pf)) / (2 * area)
    return round(width * scale, 2), round(length * scale, 2)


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


# REJECTION CURVES

def read_curves(path):
    """Frequencies and the bench's three rejection curves (macro, ldo_reg, without Cff)."""
    freqs, curves = [], ([], [], [])
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            columns = [float(item) for item in line.split()]
        except ValueError:
            raise sr.RecordError(f"{path}:{number}: not a row of numbers") from None
        if len(columns) != 6 or not columns[0] == columns[2] == columns[4]:
            raise sr.RecordError(f"{path}:{number}: expected three (f, psr) pairs on one frequency")
        freqs.append(columns[0])
        for curve, value in zip(curves, columns[1::2]):
            curve.append(value)
    if len(freqs) < 2 or any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise sr.RecordError(f"{path}: frequencies missing or not rising")
    return freqs, curves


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


def pick(points, margin_deg):
    """The point of highest worst-case rejection whose margin holds at every load, or None."""
    held = [point for point in points if min(point["pm"].values()) >= margin_deg]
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
        pm_row = next(row for row in config["spec"] if row["name"] == "pm")
        self.margin_deg = pm_row["min"]
        self.loads = pm_row["at"]["iload"]
        self.points = {}

    def point(self, psrcap, cff):
        """Set up one point; the simulations run later in run()."""
        key = (psrcap, cff)
        if key not in self.points:
            label = f"psrcap_{mim_pf(psrcap):.2f}p_cff_{mim_pf(cff):.2f}p"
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
        tasks = []
        for point in points:
            if "worst_db" in point:
                continue
            tasks.append((point, "psr", f"vdd={SUPPLY_V}"))
            tasks += [(point, "loop", f"iload={load:g}") for load in self.loads]
        with ThreadPoolExecutor(self.jobs) as pool:
            list(pool.map(lambda task: self.simulate(*task), tasks))
        for point in points:
            print(f"{point['label']}: worst {point['worst_db']:.2f} dB, "
                  + ", ".join(f"pm {point['pm'][load]:.1f} deg at {load:g} A" for load in self.loads), flush=True)

    def simulate(self, point, bench, at):
        name = at.replace("=", "_")
        out = point["folder"] / f"{bench}_{name}"
        figures, _ = sr.simulate(point["config"], [bench], out.relative_to(sr.ROOT), CORNER, at=at,
                                 log=point["folder"] / f"{bench}_{name}.log")
        values = single(figures, bench)
        if bench == "loop":
            point["pm"][float(at.split("=")[1])] = values["pm_deg"][0]
            return
        curves = list(out.glob("spec/psr/*/psr_curves.txt"))
        if len(curves) != 1:
            raise sr.RecordError(f"expected one psr_curves.txt under {out}, found {len(curves)}")
        freqs, (macro, without_psrcap, without_cff) = read_curves(curves[0])
        point.update(curves=(freqs, macro, without_psrcap, without_cff),
                     worst_db=band_worst(freqs, macro),
                     db={freq: values[f"psr_{freq}meg_db"][0] for freq in (1, 2, 5)})


def single(figures, bench):
    found = [values for (name, _, mismatch), values in figures.items() if name == bench and not mismatch]
    if len(found) != 1:
        raise sr.RecordError(f"expected one line of {bench} figures, found {len(found)}")
    return found[0]


# RECORD AND PLOT

def table(points, sweep, chosen):
    rows = []
    for point in points:
        rows.append([f"{mim_pf(point['psrcap']):.2f}", size_text(point["psrcap"]),
                     f"{mim_pf(point['cff']):.2f}", size_text(point["cff"]),
                     f"{point['worst_db']:.2f}", *(f"{point['db'][freq]:.2f}" for freq in (1, 2, 5)),
                     *(f"{point['pm'][load]:.1f}" for load in sweep.loads),
                     "kept" if point is chosen else ("holds" if min(point["pm"].values()) >= sweep.margin_deg
                                                     else "fails")])
    return rows


def size_text(size):
    return "removed" if size is None else f"{size[0]:g} x {size[1]:g}"


def write_record(path, sweep, psrcap_points, cff_points, chosen_psrcap, chosen_cff, plot):
    loads = ", ".join(f"{load * 1e3:g} mA" for load in sweep.loads)
    header = ["psrcap (pF)", "xc1 w x l (um)", "Cff (pF)", "xcff w x l (um)", "worst 1-5 MHz (dB)",
              "1 MHz (dB)", "2 MHz (dB)", "5 MHz (dB)",
              *(f"PM {load * 1e3:g} mA (deg)" for load in sweep.loads), "margin"]
    text = "Gate capacitor and Cff sweep\n============================\n\n"
    text += sr.generated_note("make sweep", "scripts/psrcap_sweep.py")
    text += (
        "ldo_psrcap (xc1) and Cff (xcff in ldo_ccap) are resized in copies of their blocks, and every other "
        "block is the project's. Each point runs the psr bench at tt, 1.8 V and 10 mA, and the loop bench "
        f"with its ideal current-sink load at tt and {loads}. The rejection is the macro's, on the schematic. "
        "The worst case over 1 to 5 MHz is taken from the bench's curve, with the band's ends interpolated "
        "in log frequency. The values in pF follow from w and l with the kit's typical MIM coefficients "
        "(2 fF/um2 and 0.19 fF/um of edge).\n\n"
        f"We keep the point with the highest worst-case rejection over 1 to 5 MHz whose phase margin is "
        f"{sweep.margin_deg:g} degrees or more at {loads}. The present blocks have xc1 at "
        f"{size_text(sweep.psrcap)} um ({mim_pf(sweep.psrcap):.2f} pF) and xcff at {size_text(sweep.cff)} um "
        f"({mim_pf(sweep.cff):.2f} pF).\n\n")

    text += "Gate capacitor\n--------------\n\n"
    text += f"Cff stays at its present size while ldo_psrcap is swept. A value of 0 pF means xc1 removed.\n\n"
    text += sr.rst_table(header, table(psrcap_points, sweep, chosen_psrcap)) + "\n"
    if chosen_psrcap:
        text += f"The sweep keeps ldo_psrcap at {mim_pf(chosen_psrcap['psrcap']):.2f} pF.\n\n"
    else:
        text += ("No point holds the phase margin at both loads, so the sweep has no optimum. "
                 f"The Cff sweep below runs at the present ldo_psrcap ({mim_pf(sweep.psrcap):.2f} pF).\n\n")

    text += "Cff\n---\n\n"
    text += "Cff is scaled around its present size at the ldo_psrcap value above. A value of 0 pF means xcff removed.\n\n"
    text += sr.rst_table(header, table(cff_points, sweep, chosen_cff)) + "\n"
    if chosen_cff:
        text += f"The sweep keeps Cff at {mim_pf(chosen_cff['cff']):.2f} pF.\n\n"
    else:
        text += "No Cff value holds the phase margin at both loads, so this sweep has no optimum either.\n\n"

    text += "Rejection curves\n----------------\n\n"
    text += (f".. image:: ../{Path(plot).name}\n\n"
             "The curves are from the psr bench at tt, 1.8 V and 10 mA with the present blocks: the macro, "
             "ldo_reg (without ldo_psrcap), and the macro with Cff returned to a filtered copy of VIN (without "
             "Cff's injection). The fourth curve is the last of these at the 0 pF point of the gate capacitor "
             "sweep, so it has neither capacitor acting.\n")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def draw(path, baseline, no_psrcap):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs, macro, without_psrcap, without_cff = baseline["curves"]
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.semilogx(freqs, macro, label="ldo (ldo_psrcap and Cff)", linewidth=1.6)
    axes.semilogx(freqs, without_psrcap, label="without ldo_psrcap (ldo_reg)", linewidth=1.2)
    axes.semilogx(freqs, without_cff, label="without Cff injection", linewidth=1.2)
    axes.semilogx(no_psrcap["curves"][0], no_psrcap["curves"][3], "--",
                  label="without either", linewidth=1.2)
    axes.axvspan(*BAND_HZ, color="0.9", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("Supply rejection, tt, 1.8 V, 10 mA, schematic", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--record", default="doc/records/psrcap_sweep.rst")
    parser.add_argument("--plot", default="doc/psr_curves.png")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    sweep = Sweep(args.out, args.jobs)
    baseline = sweep.point(sweep.psrcap, sweep.cff)
    psrcap_points = [sweep.point(resize(sweep.psrcap, value), sweep.cff) for value in PSRCAP_PF]
    sweep.run([baseline] + psrcap_points)
    chosen_psrcap = pick(psrcap_points, sweep.margin_deg)

    at_psrcap = chosen_psrcap["psrcap"] if chosen_psrcap else sweep.psrcap
    cff_points = [sweep.point(at_psrcap, resize(sweep.cff, factor * mim_pf(sweep.cff))) for factor in CFF_FACTORS]
    sweep.run(cff_points)
    chosen_cff = pick(cff_points, sweep.margin_deg)

    draw(sr.ROOT / args.plot, baseline, psrcap_points[0])
    write_record(sr.ROOT / args.record, sweep, psrcap_points, cff_points, chosen_psrcap, chosen_cff, args.plot)
    print(f"wrote {args.record} and {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"psrcap sweep: {error}")
