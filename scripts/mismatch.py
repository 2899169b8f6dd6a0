import re
import sys
from pathlib import Path

import simrecords as sr

SAMPLES = 30
CORNER = "tt"


def spread(figures, bench, name, samples_found):
    """Nominal, least and greatest sample, and sigma of one figure at each condition of a bench."""
    rows = []
    for (found_bench, where, mismatch), values in sorted(figures.items()):
        if found_bench != bench or mismatch:
            continue
        sampled = figures.get((bench, where, True))
        if sampled is None or name not in sampled or sampled[name][0] is None:
            raise sr.RecordError(f"{bench} at {where} printed no mismatch spread of {name}")
        if samples_found.get(where) != SAMPLES:
            raise sr.RecordError(f"{bench} at {where} ran {samples_found.get(where, 0)} samples, not {SAMPLES}")
        low, high, sigma = sampled[name]
        rows.append((where, values[name][0], low, high, sigma))
    if not rows:
        raise sr.RecordError(f"{bench} printed no {name}")
    return rows


def condition(where):
    parts = []
    for setting in where.split(" ")[1:]:
        name, _, value = setting.partition("=")
        if name == "vdd":
            parts.append(f"{float(value):g} V")
        elif name == "iload":
            parts.append(f"{float(value) * 1e3:g} mA")
        elif name != "code":
            parts.append(setting)
    return ", ".join(parts)


def folder_setting(text):
    """tt_code_16_iload_0.01 names the setting code=16 iload=0.01."""
    words = text.split("_") if text else []
    if len(words) % 2:
        raise sr.RecordError(f"sample folder setting {text} is not in pairs")
    return " ".join(f"{name}={value}" for name, value in zip(words[::2], words[1::2]))


def count_samples(folder):
    """Sample folders of one bench by condition, as signoff names them (tt_iload_0.01_sample_7).

    Each sample's deck must carry the seed of its number, so that the record can name the seeds."""
    counts = {}
    for path in Path(folder).glob(f"{CORNER}*_sample_*"):
        head, _, number = path.name.rpartition("_sample_")
        seeds = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", (path / "run.sp").read_text(), re.MULTILINE)
        if seeds != [number]:
            raise sr.RecordError(f"{path.name} runs with seeds {seeds}, not {number}")
        setting = folder_setting(head[len(CORNER) + 1:])
        where = CORNER + (" " + setting if setting else "")
        counts[where] = counts.get(where, 0) + 1
    return counts


def main():
    args = sr.record_args("build/mismatch", "doc/records/mismatch.rst", 3)

    config = sr.load_config(sr.CONFIG)
    rows = {row["name"]: row for row in config["spec"]}
    supplies = rows["psr_1m"]["at"]["vdd"]
    loads = rows["stability"]["at"]["iload"]

    runs = [("psr", "psr_1meg_db", f"vdd={','.join(f'{value:g}' for value in supplies)}", rows["psr_1m"]),
            ("loop", "pm_deg", [f"iload={','.join(f'{value:g}' for value in loads)}", "code=16"], rows["stability"])]
    tables = []
    commands = []
    kinds = set()
    for bench, name, at, row in runs:
        out = Path(args.out) / bench
        figures, _ = sr.simulate(sr.CONFIG, [bench], out, CORNER, at=at, samples=SAMPLES, jobs=args.jobs,
                                 log=sr.ROOT / out / "sim.log")
        kinds |= sr.netlists(out)
        settings = [at] if isinstance(at, str) else at
        commands.append(f"signoff sim {sr.CONFIG} {bench} --corner {CORNER} "
                        + " ".join(f"--at {setting}" for setting in settings) + f" --samples {SAMPLES}")
        found = spread(figures, bench, name, count_samples(sr.ROOT / out / "spec" / bench))
        tables.append((bench, name, row, found))
        for where, nominal, low, high, sigma in found:
            print(f"{bench} {where}: {name} nominal {nominal:g}, samples {low:g} to {high:g}", flush=True)

    text = "Mismatch at the typical corner\n==============================\n\n"
    text += sr.generated_note("make mismatch", "scripts/mismatch.py")
    text += (f"The psr and loop benches run at tt with {SAMPLES} mismatch samples, {sr.netlist_text(kinds)}. "
             f"signoff draws the samples with the fixed seeds 1 to {SAMPLES}. The commands are:\n\n")
    text += "".join(f"- ``{command}``\n" for command in commands) + "\n"
    text += ("The nominal value is the run without mismatch. The limits are those of the specification's rows, "
             "which judge the nominal runs only.\n\n")
    for bench, name, row, found in tables:
        title = f"{name} ({bench} bench)"
        text += f"{title}\n{'-' * len(title)}\n\n"
        limit = " and ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                               f"at most {row['max']:g}" if "max" in row else "") if part)
        text += f"The {row['name']} row asks for {limit} {row['unit']}.\n\n"
        text += sr.rst_table(["Condition", f"Nominal ({row['unit']})", f"Least ({row['unit']})",
                              f"Greatest ({row['unit']})", f"Sigma ({row['unit']})"],
                             [[condition(where), f"{nominal:.2f}", f"{low:.2f}", f"{high:.2f}", sr.number(sigma, 2)]
                              for where, nominal, low, high, sigma in found]) + "\n"
        outside = [f"{condition(where)} ({low:.2f} to {high:.2f} {row['unit']})"
                   for where, _, low, high, _ in found
                   if ("min" in row and low < row["min"]) or ("max" in row and high > row["max"])]
        if outside:
            text += f"Some samples miss the {row['name']} limit at {', '.join(outside)}.\n\n"
        else:
            text += f"Every sample holds the {row['name']} limit.\n\n"
    sr.write_file(sr.ROOT / args.record, text.rstrip() + "\n")
    print(f"wrote {args.record}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"mismatch: {error}")
