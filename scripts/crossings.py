import re
import sys
from pathlib import Path

import simrecords as sr

BENCHES = ["dc", "psr", "loop", "tran", "loadstep", "wakeup", "startup", "pd"]
BLOCK_BENCHES = [
    ("ldo_core (ldo_erramp, ldo_comp, ldo_divider, ldo_slew)", "dc, loop"),
    ("ldo_ccap", "loop"),
    ("ldo_pass", "psr, dc"),
    ("ldo_psrcap", "psr"),
    ("ldo_bias", "startup, pd, wakeup"),
    ("ldo_cout", "loadstep"),
    ("ldo (the whole macro)", "tran"),
]

# CORNER CROSSINGS
# Supply and temperature stay inside the specification's ranges (1.75 to 1.95 V, -40 to 85 C).
CROSSINGS = [
    {"name": "ff_hot_lowvdd", "process": "ff", "vdd": 1.75, "temp": 85, "res": "low", "cap": "low",
     "about": "fast and hot at the lowest supply"},
    {"name": "ss_cold_rclow", "process": "ss", "vdd": 1.75, "temp": -40, "res": "low", "cap": "low",
     "about": "slow and cold with low passives"},
    {"name": "ff_hot_rchigh", "process": "ff", "vdd": 1.95, "temp": 85, "res": "high", "cap": "high",
     "about": "fast and hot with high passives"},
    {"name": "tt_cold", "process": "tt", "vdd": 1.8, "temp": -40, "about": "typical, cold"},
    {"name": "tt_hot", "process": "tt", "vdd": 1.8, "temp": 85, "about": "typical, hot"},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27, "about": "slow NMOS, fast PMOS"},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27, "about": "fast NMOS, slow PMOS"},
]


def write_config(path, config):
    """The project's configuration with the crossings and a vout row without mismatch."""
    params = next(corner for corner in config["corner"] if corner["name"] == "tt").get("params", {})
    text = f'include = "{sr.CONFIG}"\n'
    for crossing in CROSSINGS:
        entries = {key: value for key, value in crossing.items() if key != "about"}
        if params:
            entries["params"] = params
        text += "\n" + sr.toml_table("corner", entries)

    # --samples 0 drops the vout row, so its limits stand again here without mismatch
    vout = next(row for row in config["spec"] if row["name"] == "vout")
    nominal = {"name": "vout_nominal", "about": vout["about"].replace(", with mismatch", "") + ", no mismatch",
               "figure": vout["figure"], "min": vout["min"], "max": vout["max"], "unit": vout["unit"]}
    if "at" in vout:
        nominal["at"] = vout["at"]
    text += "\n" + sr.toml_table("spec", nominal)
    sr.write_file(path, text)


def read_table(path):
    """signoff's spec table as a list of dicts keyed by its column names."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise sr.RecordError(f"{path} holds no rows")
    split = lambda line: [cell.strip() for cell in line.strip().strip("|").split("|")]
    header = split(lines[0])
    rows = [dict(zip(header, split(line))) for line in lines[2:]]
    for row in rows:
        if not {"Row", "Limit", "Worst", "Unit", "Where", "Status"} <= row.keys():
            raise sr.RecordError(f"{path}: unexpected columns {header}")
    return rows


def missed(row):
    return row["Status"].startswith("missed")


def verdict(row):
    """signoff's status without its netlist words, which the record states once from the run's netlists."""
    return re.sub(r"\s+on the [^()]*?(?=\s*\(|$)", "", row["Status"])


def write_record(path, command, config, config_path, results, kinds):
    names = {row["about"]: row["name"] for row in config["spec"]}
    stretch = {row["name"] for row in config["spec"] if row.get("stretch")}
    own_corners = [row["name"] for row in config["spec"] if "corners" in row and "samples" not in row]
    own_supplies = [row["name"] for row in config["spec"] if "vdd" in row.get("at", {})
                    and row["figure"].split(".")[0] in BENCHES and "samples" not in row]
    text = "Corner crossings\n================\n\n"
    text += sr.generated_note(command, "scripts/crossings.py")
    text += (
        "The sign-off corners pair the slow process with cold, the lowest supply and high passives, and the "
        "fast process with hot, the highest supply and low passives. These runs cross them inside the "
        "specification's supply and temperature ranges. Each crossing "
        f"runs the benches {', '.join(BENCHES)} once, {sr.netlist_text(kinds)}, through ``signoff sim`` on a "
        f"generated configuration ({config_path}) that includes the project's and adds the "
        "crossings as corners. The status of each row is signoff's own, from the table that the run leaves. "
        "The netlists are named from the files that signoff used, because its status reads \"on the "
        "schematic\" for a run with an extracted block as well.\n\n")

    text += sr.rst_table(["Crossing", "Process", "Supply (V)", "Temp (C)", "Passives", "Case"],
                         [[crossing["name"], crossing["process"], f"{crossing['vdd']:g}", f"{crossing['temp']:g}",
                           crossing.get("res", "typical"), crossing["about"]] for crossing in CROSSINGS]) + "\n"
    text += "The shortest bench of each block is among those run:\n\n"
    text += sr.rst_table(["Block", "Benches"], BLOCK_BENCHES) + "\n"
    text += (
        "Notes on the runs:\n\n"
        "- The dc bench runs without mismatch (``--samples 0``), which leaves out the vout row. The generated "
        "row vout_nominal holds the same limits without mismatch.\n"
        f"- ``--corner`` replaces each row's corners, so the rows that name their own "
        f"({', '.join(own_corners)}) are judged at every crossing too.\n"
        f"- The rows that set their own supplies ({', '.join(own_supplies)}) run at those "
        "supplies, whatever the crossing's supply.\n\n")

    text += "Rows missed\n-----------\n\n"
    misses = [(crossing, row) for crossing, rows in results for row in rows if missed(row)]
    binding = [(crossing, row) for crossing, row in misses if names.get(row["Row"]) not in stretch]
    if misses:
        text += (f"{len(binding)} misses of rows that gate the sign-off, at "
                 f"{len({crossing for crossing, _ in binding})} of {len(results)} crossings, and "
                 f"{len(misses) - len(binding)} misses of stretch rows, which gate nothing. Every miss is listed "
                 "with its worst value.\n\n")
        text += sr.rst_table(["Crossing", "Row", "Worst", "Limit", "Where", "Status"],
                             [[crossing, names.get(row["Row"], row["Row"]), f"{row['Worst']} {row['Unit']}",
                               f"{row['Limit']} {row['Unit']}", row["Where"], verdict(row)]
                              for crossing, row in misses]) + "\n"
    else:
        text += "Every row is met at every crossing.\n\n"

    text += "All rows\n--------\n\n"
    text += "Worst value of each row at each crossing. A star marks a miss, and a dash a row that was not run.\n\n"
    rows = []
    units = {row["about"]: row.get("unit", "") for row in config["spec"]}
    for about, name in names.items():
        line = [name, units[about] or "-"]
        for _, table in results:
            found = [row for row in table if row["Row"] == about]
            line.append("-" if not found else found[0]["Worst"] + ("*" if missed(found[0]) else ""))
        if any(cell != "-" for cell in line[2:]):
            rows.append(line)
    text += sr.rst_table(["Row", "Unit", *(crossing for crossing, _ in results)], rows)
    sr.write_file(path, text)


def main():
    args = sr.record_args("build/crossings", "doc/records/crossings.rst", 3)

    out = sr.ROOT / args.out
    config_path = out / "crossings.toml"
    write_config(config_path, sr.load_config(sr.CONFIG))
    config = sr.load_config(config_path.relative_to(sr.ROOT))

    results = []
    kinds = set()
    for crossing in CROSSINGS:
        folder = Path(args.out) / crossing["name"]
        sr.simulate(config_path.relative_to(sr.ROOT), BENCHES, folder, crossing["name"], samples=0,
                    jobs=args.jobs, log=sr.ROOT / folder / "sim.log")
        kinds |= sr.netlists(folder)
        table = read_table(sr.ROOT / folder / "spec" / "table.md")
        results.append((crossing["name"], table))
        print(f"{crossing['name']}: {sum(missed(row) for row in table)} of {len(table)} rows missed", flush=True)

    write_record(sr.ROOT / args.record, "make crossings", config, config_path.relative_to(sr.ROOT), results, kinds)
    print(f"wrote {args.record}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"crossings: {error}")
