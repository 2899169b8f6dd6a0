import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import simrecords as sr

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL_CORNER = "tt"
LISTED_AT_MOST = 5


class DatasheetError(Exception):
    pass


# READING

def read_values(path):
    """Rows of a sign-off run's values.csv, each with its value as a float."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise DatasheetError(f"{path} is empty")
        header = [name.strip() for name in header]
        missing = [name for name in VALUE_COLUMNS if name not in header]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)} (header: {','.join(header)})")
        entries = []
        for line, fields in enumerate(reader, 2):
            if not any(field.strip() for field in fields):
                continue
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields where the header has {len(header)}")
            entry = dict(zip(header, (field.strip() for field in fields)))
            if not entry["row"] or not entry["where"]:
                raise DatasheetError(f"{path}:{line}: row or where is empty")
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(entry["value"]):
                raise DatasheetError(f"{path}:{line}: value {entry['value']} is not finite")
            entries.append(entry)
    return entries


def read_wrdata(path, count):
    """Scale and `count` vectors of an ngspice wrdata file, whose lines hold x y pairs, one per vector."""
    try:
        return sr.read_wrdata(path, count)
    except sr.RecordError as error:
        raise DatasheetError(str(error)) from None


def netlist_kind(run):
    """'extracted' with the drawn cells when any block ran from its extraction, else 'schematic'."""
    try:
        kinds = sr.netlists(Path(run).resolve())
    except sr.RecordError as error:
        raise DatasheetError(str(error)) from None
    drawn = sorted(cell for cell, kind in kinds if kind == "extracted")
    return ("extracted", drawn) if drawn else ("schematic", [])


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so {run} is not the folder of a sign-off run")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        # the keys that the captions and the status column read
        report["name"], report["verdict"], spec["items"], spec["notes"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    return report


def run_text(run, report, kind):
    cells = ", ".join(kind[1])
    netlist = f"{cells} extracted" if kind[0] == "extracted" else "all blocks on their schematics"
    return f"signoff run signoff/{report['name']}.toml in {run} (SIGNOFF {report['verdict']}), {netlist}"


# PROVENANCE

def changed_inputs(report):
    """Inputs of the run whose files in the checkout are missing or differ from the run's digests."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = sr.ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError:
        raise DatasheetError("ngspice is not on the PATH") from None
    found = re.search(r"ngspice-\S+", text)
    if not found:
        raise DatasheetError(f"ngspice -v printed no version: {text.strip()[:200]}")
    return found[0]


def kit_version():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / ".config" / "nodeinfo.json"
    try:
        info = json.loads(path.read_text())
        return (f"sky130A of open_pdks {info['build']['open_pdks']}, "
                f"sky130_fd_pr {info['reference']['sky130_fd_pr'][:12]}")
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{path} gives no kit version: {error}") from None


def provenance_text(run, report):
    changed = changed_inputs(report)
    if changed:
        raise DatasheetError(f"the run in {run} was made on other files than the checkout: "
                             + ", ".join(changed))
    return (f"The figures come from ``signoff run signoff/{report['name']}.toml`` (signoff "
            f"{report.get('version', 'of unknown version')}), whose inputs match commit {sr.commit_text()}, "
            f"simulated with {ngspice_version()} on the kit {kit_version()}.")


# SUMMARY

def corner_of(where):
    return where.split()[0]


def at_of(where):
    """The 'at' settings and sample number of a where field such as 'tt vdd=1.75 sample 3'."""
    words = where.split()[1:]
    settings = [word for word in words if "=" in word]
    sample = None
    if "sample" in words:
        index = words.index("sample")
        if index + 1 >= len(words) or not words[index + 1].isdigit():
            raise DatasheetError(f"unreadable sample in where {where!r}")
        sample = int(words[index + 1])
    return " ".join(settings), sample


def number(value):
    return f"{value:.5g}"


def typical(entries):
    """The values at the typical corner, and which they are when there are several."""
    values = [entry for entry in entries if corner_of(entry["where"]) == TYPICAL_CORNER]
    if not values:
        return f"not run at {TYPICAL_CORNER}"
    if len(values) == 1:
        return number(values[0]["value"])
    points = [at_of(entry["where"]) for entry in values]
    low = number(min(entry["value"] for entry in values))
    high = number(max(entry["value"] for entry in values))
    samples = {sample for _, sample in points if sample is not None}
    settings = sorted({setting for setting, _ in points if setting})
    if samples:
        over = f"{len(samples)} samples" + (f" at {', '.join(settings)}" if settings else "")
        return f"{low} to {high} ({len(values)} values over {over})"
    if len(values) > LISTED_AT_MOST:
        return f"{low} to {high} ({len(values)} values)"
    if not settings:
        return ", ".join(number(entry["value"]) for entry in values) + " (in the order printed)"
    return ", ".join(f"{number(entry['value'])} at {setting}" if setting else number(entry["value"])
                     for entry, (setting, _) in zip(values, points))


def summarize(entries):
    """Least, typical and greatest value of one row over its corners and samples."""
    values = [entry["value"] for entry in entries]
    return {"min": min(values), "typ": typical(entries), "max": max(values), "count": len(values),
            "corners": sorted({corner_of(entry["where"]) for entry in entries})}


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def status_of(spec, report, measured):
    """Met or missed, from the run's report.json, with pending and stretch marked."""
    for item in report["checks"]["spec"]["items"]:
        if item.get("name") == spec["name"]:
            word = {"pass": "met", "fail": "missed"}.get(item.get("status"), str(item.get("status")))
            if not measured:
                word = f"not measured ({item.get('text', word)})"
            return word + (", pending" if item.get("pending") else "")
    pattern = re.compile(rf"^stretch row {re.escape(spec['name'])}, (met|missed)\b")
    for note in report["checks"]["spec"]["notes"]:
        match = pattern.match(note)
        if match:
            return f"{match[1]} (stretch)"
    raise DatasheetError(f"report.json gives no status for row {spec['name']}")


def kind_of(spec, kind):
    bench = spec["figure"].split(".")[0]
    return "model" if bench == "model" else kind[0]


# TABLE

def table_rows(specs, entries, report, kind):
    by_row = {}
    for entry in entries:
        by_row.setdefault(entry["row"], []).append(entry)
    unknown = sorted(set(by_row) - {spec["name"] for spec in specs})
    if unknown:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    rows = []
    for spec in specs:
        found = by_row.get(spec["name"], [])
        unit = spec.get("unit", "")
        units = {entry["unit"] for entry in found}
        if units - {unit}:
            raise DatasheetError(f"row {spec['name']} is in {unit!r} but values.csv gives {', '.join(sorted(units))}")
        cells = {"name": spec["name"], "about": spec.get("about", ""), "limit": limit_text(spec), "unit": unit,
                 "kind": kind_of(spec, kind), "status": status_of(spec, report, bool(found))}
        if found:
            summary = summarize(found)
            cells.update(min=number(summary["min"]), typ=summary["typ"], max=number(summary["max"]))
        else:
            cells.update(min="", typ="", max="")
        rows.append(cells)
    return rows


def write_table(run, out, config):
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"{run} is not a folder")
    report = read_report(run)
    kind = netlist_kind(run)
    entries = read_values(run / "spec" / "values.csv")
    try:
        specs = sr.load_config(config).get("spec", [])
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{config} can't be read: {error}") from None
    if not specs:
        raise DatasheetError(f"{config} holds no [[spec]] rows")
    rows = table_rows(specs, entries, report, kind)

    header = ["Parameter", "Row", "Min", "Typical", "Max", "Limit", "Unit", "Netlist", "Status"]
    keys = ["about", "name", "min", "typ", "max", "limit", "unit", "kind", "status"]
    corners = sorted({corner_of(entry["where"]) for entry in entries})
    extracted = ", ".join(kind[1]) or "no block"
    lines = [f".. Generated by scripts/datasheet.py from {run_text(run, report, kind)}. "
             "It is not edited by hand.", "",
             ".. list-table:: Electrical characteristics",
             "   :header-rows: 1", ""]
    lines += ["   * - " + header[0]] + [f"     - {name}" for name in header[1:]]
    for row in rows:
        lines.append(f"   * - {row['about'] or row['name']}")
        lines += [f"     - {row[key]}" if row[key] else "     -" for key in keys[1:]]
    lines += ["",
              f"Min and max are taken over the corners that each row runs at (of {', '.join(corners)}) and "
              f"over every mismatch sample. Typical is the value at {TYPICAL_CORNER}. Where a row has several "
              "points there, they are listed with their settings in the order printed, or given as a range "
              "with their count. A row's netlist is extracted when it "
              f"ran with {extracted} from the layout and the other blocks from their schematics, and model when "
              "its figure comes from the model bench. A row with no value has not been measured in this run.",
              "", provenance_text(run, report), ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out} ({len(rows)} rows)")


# PLOTS

def folder(run, bench, name):
    path = Path(run) / "spec" / bench / name
    if not path.is_dir():
        raise DatasheetError(f"{path} is missing, so the {bench} bench did not run there")
    return path


def caption(axes, title, source):
    axes.set_title(textwrap.fill(f"{title}, from {source}", 90), fontsize=8)


def draw_psr(run, source, out):
    import plots
    freqs, curves = read_wrdata(folder(run, "psr", f"{TYPICAL_CORNER}_vdd_1.8") / "psr_curves.txt", 3)
    figure, axes = plots.plt.subplots(figsize=(6.4, 3.8))
    for name, values in zip(["macro", "without ldo_psrcap", "without Cff"], curves):
        style, width = plots.STYLES[name]
        axes.semilogx(freqs, values, style, label=name, linewidth=width)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    caption(axes, "Supply rejection at tt, 10 mA, 1.8 V", source)
    figure.tight_layout()
    plots.save(figure, out)


LOOP_LOADS = [("0.1 mA", "0.0001"), ("1 mA", "0.001"), ("10 mA", "0.01")]


def draw_loop(run, source, out):
    import plots
    curves = [(label, *read_wrdata(folder(run, "loop", f"{TYPICAL_CORNER}_iload_{iload}") / "loop_curves.txt", 2))
              for label, iload in LOOP_LOADS]
    figure, (gain, phase) = plots.plt.subplots(2, 1, figsize=(6.4, 3.8), sharex=True)
    for label, freqs, (decibels, degrees) in curves:
        gain.semilogx(freqs, decibels, label=label, linewidth=1.1)
        phase.semilogx(freqs, degrees, label=label, linewidth=1.1)
    gain.axhline(0, color="0.4", linewidth=0.6)
    phase.axhline(-180, color="0.4", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=7)
    caption(gain, "Loop gain at tt, ideal current-sink load", source)
    figure.tight_layout()
    plots.save(figure, out)


def draw_wave(run, source, out, bench, file, title, second, window=None):
    """VOUT against time, with the bench's stimulus in a lower panel."""
    import plots
    times, (vout, stimulus) = read_wrdata(folder(run, bench, TYPICAL_CORNER) / file, 2)
    label, scale = second
    start, stop = window or (times[0] * 1e6, times[-1] * 1e6)
    kept = [index for index, time in enumerate(times) if start <= time * 1e6 <= stop]
    if len(kept) < 2:
        raise DatasheetError(f"{bench} has no points from {start} to {stop} us")
    figure, (upper, lower) = plots.plt.subplots(2, 1, figsize=(6.4, 3.8), sharex=True,
                                                gridspec_kw={"height_ratios": [2, 1]})
    micro = [times[index] * 1e6 for index in kept]
    upper.plot(micro, [vout[index] for index in kept], linewidth=1.1)
    lower.plot(micro, [stimulus[index] * scale for index in kept], linewidth=1.1, color="C1")
    upper.set_ylabel("VOUT (V)")
    lower.set_ylabel(label)
    lower.set_xlabel("time (us)")
    lower.set_xlim(start, stop)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    caption(upper, title, source)
    figure.tight_layout()
    plots.save(figure, out)


FAST_EDGES = [("0.1 to 10 mA at 12 us", 12e-6), ("10 to 0.1 mA at 20 us", 20e-6)]
FAST_WINDOW_US = (-0.1, 1.0)
# ldo_slew's devices have no names in the extracted core, so its current comes from this run
PATH_COMMAND = "signoff sim signoff/ldo.toml fastload --corner tt --schematic --at path=1"
PATH_CASE = f"{TYPICAL_CORNER}_path_1.0"  # signoff's folder for the run at path=1


def edge_windows(times, vectors, edges=FAST_EDGES, window=FAST_WINDOW_US):
    """Time from each edge in us and the vectors over the window about it."""
    windows = []
    for label, edge in edges:
        kept = [index for index, time in enumerate(times)
                if window[0] <= (time - edge) * 1e6 <= window[1]]
        if len(kept) < 2:
            raise DatasheetError(f"the wave has no points from {window[0]} to {window[1]} us about {edge * 1e6:g} us")
        windows.append((label, [(times[index] - edge) * 1e6 for index in kept],
                        [[vector[index] for index in kept] for vector in vectors]))
    return windows


def path_current(path_run):
    """Time and the path's current into GATE from the schematic run of the fastload bench."""
    kind = netlist_kind(path_run)
    if kind[0] != "schematic":
        raise DatasheetError(f"{path_run} ran {', '.join(kind[1])} extracted, where the path's devices have "
                             f"no names; its current needs {PATH_COMMAND}")
    times, (path,) = read_wrdata(folder(path_run, "fastload", PATH_CASE) / "fastload_path.txt", 1)
    return times, path


def draw_fastload(run, source, out, path_run):
    """VOUT and GATE of the run, and the path's current into GATE from its schematic run, about both edges."""
    import plots
    times, (vout, gate, _) = read_wrdata(folder(run, "fastload", TYPICAL_CORNER) / "fastload_wave.txt", 3)
    path_times, path = path_current(path_run)
    panels = []
    for (label, micro, (vout_part, gate_part)), (_, path_micro, (path_part,)) in zip(
            edge_windows(times, [vout, gate]), edge_windows(path_times, [path])):
        panels.append((label, [(micro, vout_part), (micro, gate_part), (path_micro, path_part)]))
    figure, grid = plots.plt.subplots(3, 2, figsize=(6.4, 5.2), sharex="col", sharey="row")
    for column, (label, traces) in enumerate(panels):
        for row, ((micro, vector), color) in enumerate(zip(traces, ("C0", "C1", "C2"))):
            grid[row][column].plot(micro, vector, linewidth=1.1, color=color)
            grid[row][column].grid(True, linewidth=0.3)
        grid[0][column].set_title(label, fontsize=8)
        grid[2][column].set_xlabel("time from the edge (us)")
    for row, label in enumerate(("VOUT (V)", "GATE (V)", "path into GATE (uA)")):
        grid[row][0].set_ylabel(label, fontsize=8)
    figure.suptitle(textwrap.fill(f"Load step 0.1 to 10 mA and back, 100 ns edges, tt. VOUT and GATE from {source}. "
                                  f"The lowest panel, ldo_slew's current into GATE, comes from the schematic run {PATH_COMMAND} in {path_run}",
                                  110), fontsize=7)
    figure.tight_layout()
    plots.save(figure, out)


def draw_noise(path, out):
    import plots
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so its record (make noise) has not run")
    try:
        data = json.loads(path.read_text())
        freqs = [float(value) for value in data["freqs"]]
        density = [float(value) for value in data["density_v_rthz"]]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if len(freqs) < 2 or len(freqs) != len(density):
        raise DatasheetError(f"{path}: freqs and density_v_rthz are not two lists of one length")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise DatasheetError(f"{path}: frequencies are not positive and rising")
    if not all(math.isfinite(value) and value > 0 for value in density):
        raise DatasheetError(f"{path}: a density is not a positive number")
    figure, axes = plots.plt.subplots(figsize=(6.4, 3.8))
    axes.loglog(freqs, [value * 1e9 for value in density], linewidth=1.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    caption(axes, "Output noise density", str(path))
    figure.tight_layout()
    plots.save(figure, out)


def write_plots(run, out, noise, path_run):
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise DatasheetError(f"{run} is not a folder")
    source = run_text(run, read_report(run), netlist_kind(run))
    drawings = [
        ("psr.png", lambda path: draw_psr(run, source, path)),
        ("loop.png", lambda path: draw_loop(run, source, path)),
        ("loadstep.png", lambda path: draw_wave(
            run, source, path, "loadstep", "loadstep_wave.txt", "Load step 0.1 to 10 mA and back, 1 us edges, tt",
            ("load (mA)", 1e3), (10, 28))),
        ("fastload.png", lambda path: draw_fastload(run, source, path, path_run)),
        ("wakeup.png", lambda path: draw_wave(
            run, source, path, "wakeup", "wakeup_wave.txt", "Wake-up from EN at 1 mA (1.5 kohm), tt",
            ("EN (V)", 1), (0, 8))),
        ("pd.png", lambda path: draw_wave(
            run, source, path, "pd", "pd_wave.txt", "Power-down discharge after EN falls, no load, tt",
            ("EN (V)", 1), (14, 18))),
        ("startup.png", lambda path: draw_wave(
            run, source, path, "startup", "startup_wave.txt", "Start-up from a 100 us supply ramp, EN high, "
            "1 mA (1.5 kohm), tt", ("VIN (V)", 1))),
        ("noise.png", lambda path: draw_noise(noise, path)),
    ]
    failed = []
    for name, draw in drawings:
        path = out / name
        try:
            draw(path)
        except DatasheetError as error:
            # a picture left from an earlier run would pass for this one
            if path.exists():
                path.unlink()
                print(f"removed the old {path}", file=sys.stderr)
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        raise DatasheetError(f"{len(failed)} of {len(drawings)} plots not drawn: {', '.join(failed)}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("plots")
    plots.add_argument("--run", required=True)
    plots.add_argument("--out", required=True)
    plots.add_argument("--noise", default="build/noise/noise.json")
    plots.add_argument("--path-run", default="build/fastload_path")
    table = commands.add_parser("table")
    table.add_argument("--run", required=True)
    table.add_argument("--out", required=True)
    table.add_argument("--config", default=sr.CONFIG)
    args = parser.parse_args()
    if args.command == "plots":
        write_plots(args.run, args.out, args.noise, args.path_run)
    else:
        write_table(args.run, args.out, args.config)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
