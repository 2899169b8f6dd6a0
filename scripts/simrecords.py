import argparse
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ldo.toml"
SIGNOFF = shutil.which("signoff") or "signoff"

# "psr tt vdd=1.8: a=1, b=2" or "loop tt iload=0.0001 mismatch: pm_deg=34.9..38.7(sigma 2.07)"
FIGURE_LINE = re.compile(r"^(?P<bench>[\w-]+) (?P<where>[^:]+?)(?P<mismatch> mismatch)?: (?P<figures>\S+=.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_VALUE = re.compile(
    rf"^(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?(?:\(sigma (?P<sigma>{NUMBER})\))?$")


class RecordError(Exception):
    pass


# CONFIGURATION

def record_args(out, record, jobs):
    """The options that every record script takes: its run folder, its record and the parallel runs."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=out)
    parser.add_argument("--record", default=record)
    parser.add_argument("--jobs", type=int, default=jobs)
    return parser.parse_args()


def load_config(path):
    """Read a configuration with its includes, as lists of tables merged in include order."""
    path = ROOT / path
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {}
    include = data.pop("include", None)
    if include:
        for name in include if isinstance(include, list) else [include]:
            merge(merged, load_config(name))
    merge(merged, data)
    return merged


def merge(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into[key] = value


def schematic_of(config, cell):
    """The schematic file of a leaf cell and whether a [[cell]] entry already sets it."""
    for entry in config.get("cell", []):
        if entry.get("name") == cell and "schematic" in entry:
            files = entry["schematic"]
            if isinstance(files, list):
                raise RecordError(f"{cell} has several schematic files; the record scripts expect one")
            return files, True
    pattern = config.get("library", {}).get("schematic")
    if cell not in config.get("library", {}).get("cells", []) or not pattern:
        raise RecordError(f"{cell} is not a library cell of {CONFIG}")
    return pattern.replace("{cell}", cell), False


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise RecordError(f"no TOML form for {value!r}")


def toml_table(name, entries):
    lines = [f"[[{name}]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


# RUNS

def run_sim(config, benches, out, corner, at=None, samples=None, jobs=1, log=None, seed=None, schematic=False):
    """Run signoff sim from the project's root and return its text. at is one setting such as
    "iload=0.001,0.01", or a list of them for several parameters."""
    command = [SIGNOFF, "sim", str(config), *benches, "--corner", corner, "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    settings = [at] if isinstance(at, str) else list(at or [])
    command += [word for setting in settings if setting for word in ("--at", setting)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(" ".join(command) + "\n" + text)
    # exit 1 only says that a row missed, which the records want to see
    if result.returncode not in (0, 1) or "SIGNOFF ERROR" in text or "gave no value" in text:
        raise RecordError(f"{' '.join(command)} failed (exit {result.returncode}):\n{text[-3000:]}")
    return text


def simulate(config, benches, out, corner, at=None, samples=None, jobs=1, log=None, seed=None, schematic=False):
    """Run signoff sim from the project's root and return its printed figures and text."""
    text = run_sim(config, benches, out, corner, at, samples, jobs, log, seed, schematic)
    return parse_figures(text), text


def simulate_logs(config, bench, out, corner, at=None, jobs=1, log=None, schematic=False):
    """Run signoff sim for a bench whose printed line signoff shortens, and return its text; the
    figures are then read from each run's own log."""
    return run_sim(config, [bench], out, corner, at=at, jobs=jobs, log=log, schematic=schematic)


def read_printed(path):
    """Every `name = number` line of a bench's log, each name once and each value finite."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        name, equals, text = line.partition(" = ")
        if not equals or not re.fullmatch(r"\w+", name.strip()):
            continue
        name = name.strip()
        if not re.fullmatch(NUMBER, text.strip()):
            raise RecordError(f"{path}:{number}: {name} = {text.strip()} is not a number")
        if name in found:
            raise RecordError(f"{path}:{number}: {name} is printed twice")
        found[name] = float(text)
        if not math.isfinite(found[name]):
            raise RecordError(f"{path}:{number}: {name} is not finite")
    return found


def parse_figures(text):
    """Map (bench, where, mismatch) to {name: (low, high, sigma)} from signoff sim's printed lines."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or line.startswith("row "):
            continue
        values = {}
        for item in match["figures"].split(", "):
            name, _, value = item.partition("=")
            if value.strip() == "none":
                values[name.strip()] = (None, None, None)  # a may_fail measure that found nothing
                continue
            parsed = FIGURE_VALUE.match(value.strip())
            if not parsed:
                raise RecordError(f"unreadable figure {item!r} in: {line}")
            low = float(parsed["low"])
            high = float(parsed["high"]) if parsed["high"] else low
            sigma = float(parsed["sigma"]) if parsed["sigma"] else None
            values[name.strip()] = (low, high, sigma)
        figures[(match["bench"], match["where"], bool(match["mismatch"]))] = values
    return figures


def figure(figures, bench, where, name, mismatch=False):
    try:
        return figures[(bench, where, mismatch)][name]
    except KeyError:
        raise RecordError(f"{bench} at {where} printed no {name}") from None


def figures_at(figures, bench, where):
    try:
        return figures[(bench, where, False)]
    except KeyError:
        raise RecordError(f"{bench} printed no figures at {where}") from None


# TEXT TABLES

def read_columns(path, count):
    """Columns of a table of `count` numbers a line, whose first column rises."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            row = [float(item) for item in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != count:
            raise RecordError(f"{path}:{number}: {len(row)} numbers where {count} are expected")
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RecordError(f"{path}: fewer than two rows, or the first column does not rise")
    return [list(column) for column in zip(*rows)]


def read_wrdata(path, count):
    """Scale and `count` real vectors of an ngspice wrdata file, whose lines hold x y pairs."""
    columns = read_columns(path, 2 * count)
    scale = columns[0]
    if any(columns[2 * index] != scale for index in range(1, count)):
        raise RecordError(f"{path}: the vectors are not on one scale")
    return scale, columns[1::2]


def netlists(out):
    """Cell and kind of every netlist that a run used: schematic (CELL.schematic.spice) or extracted."""
    files = sorted((ROOT / out / "netlists").glob("*.spice"))
    if not files:
        raise RecordError(f"{ROOT / out / 'netlists'} holds no netlists")
    kinds = set()
    for path in files:
        cell, _, kind = path.name[:-len(".spice")].partition(".")
        if not kind:
            # an extracted cell has no kind in its name, only in its title line
            with open(path) as handle:
                title = handle.readline()
            if "extracted" not in title.lower():
                raise RecordError(f"{path.name} is neither a schematic nor an extracted netlist: {title.strip()}")
            kind = "extracted"
        kinds.add((cell, kind))
    return kinds


def netlist_text(kinds):
    drawn = sorted(cell for cell, kind in kinds if kind != "schematic")
    if not drawn:
        return "on the schematic"
    return f"with {', '.join(drawn)} extracted from the layout and the other blocks on the schematic"


# RECORDS

def commit_text():
    """Short commit id, marked where tracked files other than the records differ from it."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short=12", "HEAD").strip()
    # whole paths from git diff, because slicing fixed columns off status lines loses the first
    # letter of a path once the output has been stripped
    changed = [name for name in git("diff", "--name-only", "HEAD").splitlines() if name.strip()]
    changed = [name for name in changed if not name.startswith("doc/")]
    return commit + (" with local changes to " + ", ".join(changed) if changed else "")


def listing(words):
    """Words joined as in a sentence: a, b and c."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def rst_table(header, rows):
    """A grid-free simple table in reStructuredText."""
    cells = [[str(item) for item in header]] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(cells[0], widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def write_file(path, text):
    """Write a record or a generated configuration, making its folder."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def generated_note(command, script):
    return (f"This file is generated by ``{command}`` ({script}) on commit {commit_text()}. "
            "It is not edited by hand.\n\n")


def number(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"
