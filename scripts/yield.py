import csv
import math
import re
import statistics
import sys
from pathlib import Path

import simrecords as sr

BENCH = "dc"
ROW = "vout"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLIES = ["1.75", "1.95"]
SAMPLES = 300
SEED = 777
LOADS = [("vout_light_v", "0.1 mA"), ("vout_full_v", "10 mA")]  # in the order that dc.sp prints vout_v
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(rf"^(?P<corner>\w+) vdd=(?P<vdd>{sr.NUMBER}) sample (?P<sample>\d+)$")
LOGGED = re.compile(rf"^(?P<name>vout_light_v|vout_full_v) = (?P<value>{sr.NUMBER})\s*$", re.MULTILINE)
FAILED_RUNS = re.compile(r"^.*\b\d+ of \d+ runs failed.*$", re.MULTILINE)
MATCH_V = 2e-6  # values.csv keeps seven digits


# READING

def read_values(path, corner):
    """The row's two values of every sample at one corner, by supply and sample, from values.csv."""
    path = Path(path)
    if not path.is_file():
        raise sr.RecordError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise sr.RecordError(f"{path}: header {header} is not {','.join(VALUE_COLUMNS)}")
        for line, fields in enumerate(reader, 2):
            if len(fields) != len(VALUE_COLUMNS):
                raise sr.RecordError(f"{path}:{line}: {len(fields)} fields where {len(VALUE_COLUMNS)} are expected")
            row, where, value, unit, _ = fields
            if row != ROW:
                continue
            match = SAMPLE_WHERE.match(where)
            if not match or match["corner"] != corner:
                raise sr.RecordError(f"{path}:{line}: {where!r} is not a sample at {corner}")
            if unit != "V":
                raise sr.RecordError(f"{path}:{line}: unit {unit!r} where V is expected")
            try:
                number = float(value)
            except ValueError:
                raise sr.RecordError(f"{path}:{line}: value {value!r} is not a number") from None
            if not math.isfinite(number):
                raise sr.RecordError(f"{path}:{line}: value {value} is not finite")
            values.setdefault((match["vdd"], match["sample"]), []).append(number)
    for (vdd, sample), found in sorted(values.items()):
        if len(found) != len(LOADS):
            raise sr.RecordError(f"{path}: {corner} vdd={vdd} sample {sample} has {len(found)} values, "
                                 f"not {len(LOADS)}")
    return values


def read_log(path):
    """The output at each load that a sample's ngspice log prints under its own name."""
    path = Path(path)
    if not path.is_file():
        raise sr.RecordError(f"{path} is missing")
    found = {}
    for match in LOGGED.finditer(path.read_text()):
        if match["name"] in found:
            raise sr.RecordError(f"{path} prints {match['name']} twice")
        found[match["name"]] = float(match["value"])
    missing = [name for name, _ in LOADS if name not in found]
    if missing:
        raise sr.RecordError(f"{path} prints no {', '.join(missing)}")
    return found


def by_load(pair, logged, label):
    """Name the two values of a sample, which values.csv gives unnamed, by its log."""
    named = {}
    for value, (name, _) in zip(pair, LOADS):
        if abs(value - logged[name]) > MATCH_V:
            raise sr.RecordError(f"{label}: values.csv gives {value} where the log has {name} = {logged[name]}")
        named[name] = value
    return named


def gather(values, corner, samples, folder=None):
    """Values by (supply, load), each sample named by its log in folder when one is given."""
    supplies = sorted({vdd for vdd, _ in values})
    if supplies != SUPPLIES:
        raise sr.RecordError(f"{corner} ran at vdd {supplies}, not {SUPPLIES}")
    gathered = {}
    for vdd in SUPPLIES:
        keys = sorted(sample for found_vdd, sample in values if found_vdd == vdd)
        if len(keys) != samples:
            raise sr.RecordError(f"{corner} vdd={vdd} has {len(keys)} samples, not {samples}")
        for sample in keys:
            pair = values[vdd, sample]
            if folder is not None:
                label = f"{corner}_vdd_{vdd}_sample_{sample}"
                named = by_load(pair, read_log(Path(folder) / label / "run.log"), label)
            else:
                named = dict(zip((name for name, _ in LOADS), pair))
            for name, value in named.items():
                gathered.setdefault((vdd, name), []).append(value)
    return gathered


# STATISTICS

def summarize(values, low, high):
    """Count, mean, sample sigma, the 3 and 4 sigma bounds and the count outside low to high."""
    if len(values) < 2:
        raise sr.RecordError(f"{len(values)} values give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"samples": len(values), "mean": mean, "sigma": sigma,
            "minus3": mean - 3 * sigma, "plus3": mean + 3 * sigma,
            "minus4": mean - 4 * sigma, "plus4": mean + 4 * sigma,
            "outside": sum(1 for value in values if value < low or value > high)}


def check_range(values, printed, label):
    """The least and greatest value must be those that signoff printed for the run."""
    values_low, values_high = min(values), max(values)
    printed_low, printed_high, _ = printed
    if printed_low is None or not (math.isclose(values_low, printed_low, rel_tol=1e-4)
                                   and math.isclose(values_high, printed_high, rel_tol=1e-4)):
        raise sr.RecordError(f"{label}: values.csv spans {values_low} to {values_high}, "
                             f"signoff printed {printed_low} to {printed_high}")


# RECORD

def record(results, kinds, commands, low, high):
    title = f"Output voltage over {SAMPLES} mismatch samples"
    text = f"{title}\n{'=' * len(title)}\n\n"
    text += sr.generated_note("make yield", "scripts/yield.py")
    corners = ", ".join(CORNERS[:-1]) + f" and {CORNERS[-1]}" if len(CORNERS) > 1 else CORNERS[0]
    text += (f"The dc bench runs at {corners}, at {' and '.join(SUPPLIES)} V, with {SAMPLES} mismatch "
             f"samples each, {sr.netlist_text(kinds)}. signoff draws the samples from the seed {SEED}. "
             "The commands are:\n\n")
    text += "".join(f"- ``{command}``\n" for command in commands) + "\n"
    text += ("Each sample's output at 0.1 and at 10 mA is read from the run's spec/values.csv and named by the "
             "sample's log (vout_light_v and vout_full_v). Sigma is the sample standard deviation. "
             f"The last column counts the samples outside the {ROW} row's {low:g} to {high:g} V.\n\n")
    header = ["Corner", "Supply", "Load", "Samples", "Mean (V)", "Sigma (mV)", "Mean - 3 sigma (V)",
              "Mean + 3 sigma (V)", "Mean - 4 sigma (V)", "Mean + 4 sigma (V)", f"Outside {low:g} to {high:g} V"]
    rows = []
    for (corner, vdd, load), found in results:
        rows.append([corner, f"{vdd} V", load, found["samples"], f"{found['mean']:.4f}",
                     f"{found['sigma'] * 1e3:.2f}", f"{found['minus3']:.4f}", f"{found['plus3']:.4f}",
                     f"{found['minus4']:.4f}", f"{found['plus4']:.4f}", found["outside"]])
    text += sr.rst_table(header, rows) + "\n"

    total = sum(found["samples"] for _, found in results)
    outside = sum(found["outside"] for _, found in results)
    text += f"{outside} of {total} sample values are outside {low:g} to {high:g} V. "
    wide = [f"{corner} at {vdd} V and {load}" for (corner, vdd, load), found in results
            if found["minus4"] < low or found["plus4"] > high]
    if wide:
        text += f"The 4 sigma bounds leave that range at {', '.join(wide)}.\n"
    else:
        text += "The 4 sigma bounds stay inside it at every corner, supply and load.\n"
    return text


def main():
    args = sr.record_args("build/yield", "doc/records/yield.rst", 3)

    config = sr.load_config(sr.CONFIG)
    row = next((item for item in config["spec"] if item["name"] == ROW), None)
    if row is None or "min" not in row or "max" not in row:
        raise sr.RecordError(f"{sr.CONFIG} has no {ROW} row with min and max")
    low, high = row["min"], row["max"]

    at = f"vdd={','.join(SUPPLIES)}"
    results, kinds, commands = [], set(), []
    for corner in CORNERS:
        out = Path(args.out) / corner
        figures, text = sr.simulate(sr.CONFIG, [BENCH], out, corner, at=at, samples=SAMPLES, jobs=args.jobs,
                                    log=sr.ROOT / out / "sim.log", seed=SEED)
        failed = FAILED_RUNS.search(text)
        if failed:
            raise sr.RecordError(f"{corner}: {failed[0]}")
        commands.append(f"signoff sim {sr.CONFIG} {BENCH} --corner {corner} --at {at} --samples {SAMPLES} "
                        f"--seed {SEED}")
        kinds |= sr.netlists(out)
        values = read_values(sr.ROOT / out / "spec" / "values.csv", corner)
        gathered = gather(values, corner, SAMPLES, folder=sr.ROOT / out / "spec" / BENCH)
        for vdd in SUPPLIES:
            for name, load in LOADS:
                found = gathered[vdd, name]
                label = f"{BENCH} {corner} vdd={vdd} {name}"
                check_range(found, sr.figure(figures, BENCH, f"{corner} vdd={vdd}", name, mismatch=True), label)
                summary = summarize(found, low, high)
                results.append(((corner, vdd, load), summary))
                print(f"{label}: mean {summary['mean']:.4f} V, sigma {summary['sigma'] * 1e3:.2f} mV, "
                      f"{summary['outside']} of {summary['samples']} outside", flush=True)

    sr.write_file(sr.ROOT / args.record, record(results, kinds, commands, low, high))
    print(f"wrote {args.record}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"yield: {error}")
