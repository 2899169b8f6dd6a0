import math
import re
import sys
from pathlib import Path

import simrecords as sr

sys.path.insert(0, str(sr.ROOT / "benches"))
import contrib  # noqa: E402

BENCH = "contrib"
CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_rchigh"]
EXTRA_CORNER, EXTRA_SUPPLY = "tt", "1.95"  # tt again where the samples are drawn
SUPPLIES = ["1.75", "1.95"]
SAMPLED_CORNERS = ["tt", "ff_hot"]
SAMPLED_SUPPLY = "1.95"
SAMPLES = 300
LOADS = [("light", "0.1 mA", "vout_light_v"), ("full", "10 mA", "vout_full_v")]
LARGEST = 3


# READING

def bench_figures(figures, text, bench, where):
    """The figures a bench printed at one place, or the line that says why there are none."""
    try:
        return sr.figures_at(figures, bench, where)
    except sr.RecordError:
        said = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{bench} {where}:")]
        raise sr.RecordError(f"{bench} printed no figures at {where}"
                             + (f": {said[0]}" if said else "")) from None


def case_log(text, out, where):
    """The log of the contrib bench at one place, once signoff's line says that it ran."""
    said = [line.strip() for line in text.splitlines() if line.startswith(f"{BENCH} {where}: ")]
    if len(said) != 1:
        raise sr.RecordError(f"signoff printed {len(said)} lines for {BENCH} at {where}, one expected")
    if not re.match(r"\w+=", said[0][len(f"{BENCH} {where}: "):]):
        raise sr.RecordError(f"{BENCH} at {where} gave no figures: {said[0]}")
    return Path(out) / "spec" / BENCH / where.replace(" ", "_").replace("=", "_") / "command.log"


def dc_value(found, name, where):
    low, high, _ = found.get(name, (None, None, None))
    if low is None or low != high:
        raise sr.RecordError(f"dc at {where} printed no single {name}")
    return low


def value(found, name, where):
    if name not in found:
        raise sr.RecordError(f"{BENCH} at {where} printed no {name}")
    return found[name]


def read_case(found, where):
    """Every group's mismatch, gains and output sigmas, and the totals, at one place."""
    case = {"groups": {}}
    for group in contrib.GROUPS:
        unit = "mv" if f"{group.name}_sigma_mv" in found else "pct"
        entry = {"unit": unit, "sigma": value(found, f"{group.name}_sigma_{unit}", where)}
        for key in ("units_a", "units_b", "w_um", "l_um"):
            entry[key] = value(found, f"{group.name}_{key}", where)
        for load, _, _ in LOADS:
            entry[f"gain_{load}"] = value(found, f"{group.name}_gain_{load}", where)
            entry[f"out_{load}"] = value(found, f"{group.name}_out_{load}_mv", where)
        case["groups"][group.name] = entry
    for load, _, name in LOADS:
        case[f"total_{load}"] = value(found, f"total_{load}_mv", where)
        case[f"vout_{load}"] = value(found, name, where)
        rss = math.sqrt(sum(entry[f"out_{load}"] ** 2 for entry in case["groups"].values()))
        if abs(rss - case[f"total_{load}"]) > 1e-3 * max(rss, 1e-3) + 2e-4:
            raise sr.RecordError(f"{BENCH} at {where}: total_{load}_mv {case[f'total_{load}']} is not the "
                                 f"root-sum-square of its groups, {rss:.4f}")
    case["load_shift"] = value(found, "load_shift_mv", where)
    case["state_error"] = value(found, "state_error_mv", where)
    return case


def describe(netlist_path):
    """Devices of each group, as the run's netlist holds them."""
    path = Path(netlist_path)
    if not path.is_file():
        raise sr.RecordError(f"{path} is missing")
    try:
        subckts, _ = contrib.parse_netlist(path.read_text())
        sides = contrib.resolve(contrib.GROUPS, subckts)
    except contrib.BenchError as error:
        raise sr.RecordError(f"{path}: {error}") from None
    text = {}
    for group in contrib.GROUPS:
        side_a, side_b = sides[group.name]
        model = side_a.model.replace("sky130_fd_pr__", "")
        joined = "over" if isinstance(group.side_a, tuple) else "and"
        text[group.name] = (f"{side_a.count} {joined} {side_b.count} of {side_a.w:g}/{side_a.l:g} {model}",
                            f"{span(side_a)} against {span(side_b)}")
    return text


def span(side):
    names = [unit.name for unit in side.units]
    return names[0] if len(names) == 1 else f"{names[0]}..{names[-1]}"


# RANKING

def largest(cases, load, count=LARGEST):
    """Groups by their mean share of the output variance over the cases, largest first."""
    shares = {}
    for case in cases:
        total = sum(entry[f"out_{load}"] ** 2 for entry in case["groups"].values())
        if total <= 0:
            raise sr.RecordError("a case has no output variance")
        for name, entry in case["groups"].items():
            shares[name] = shares.get(name, 0.0) + entry[f"out_{load}"] ** 2 / total / len(cases)
    ranked = sorted(shares.items(), key=lambda item: item[1], reverse=True)
    return ranked[:count]


def label_of(name):
    return next(group.label for group in contrib.GROUPS if group.name == name)


# RECORD

def supply_of(config, corner):
    for entry in config.get("corner", []):
        if entry.get("name") == corner and "vdd" in entry:
            return f"{entry['vdd']:g}"
    raise sr.RecordError(f"{sr.CONFIG} gives no supply for {corner}")


def sigma_text(entry):
    return f"{entry['sigma']:.2f} mV" if entry["unit"] == "mv" else f"{entry['sigma']:.3f} %"


def gain_text(entry, load):
    return f"{entry[f'gain_{load}']:+.3f}"


def write_record(args, cases, labels, devices, systematic, sampled, commands, kinds):
    text = "Contributions to the untrimmed output error\n"
    text += "=" * (len(text) - 1) + "\n\n"
    text += sr.generated_note("make contributions", "scripts/contributions.py")
    text += (
        "The regulator makes VOUT = VREF (1 + 2/3), 1.5 V from the 0.9 V reference. Its untrimmed error has a "
        "systematic part, which every copy of the macro shares, and a random part from the mismatch of the "
        "matched groups in ldo_erramp, ldo_comp and ldo_divider. This record splits the random part by group, "
        "so that the groups worth enlarging stand out.\n\n"
        "For each group we take the sigma of its mismatch from the kit's constants and multiply it by the "
        "group's gain to the output, which the contrib bench (benches/contrib.py) simulates. The bench adds "
        "1 mV in series with the gates of one side (for a resistor side, an ideal resistor of about 0.1 % of "
        "its value) and reads the change of VOUT at 0.1 and at 10 mA from the operating point, against the "
        "unperturbed macro at the same corner. It steps each side on its own, so the sigma at the output is "
        "the root-sum-square of the two sides' gains times their own sigmas. Each operating point is checked "
        "against a 22 us transient of the same deck, started from EN as in the dc bench, and the two agree "
        "within {state:.1f} uV in every deck of the runs below.\n\n"
        "- A unit's threshold sigma is A/sqrt(W L), with A of 5.46 mV um for nfet_01v8_lvt, 10.89 for "
        "pfet_01v8_lvt, 5.86 for pfet_01v8 and 3.36 for nfet_01v8. A res_high_po unit's sigma is 2.06 % um over "
        "sqrt(W L).\n"
        "- A side of N identical units has the unit's sigma over sqrt(N), and a group's difference is the "
        "root-sum-square of its two sides. For the divider the sides are the two units above FB and the "
        "three below.\n"
        "- Only threshold mismatch and the resistors' body value are counted. The kit also varies the oxide "
        "thickness and the resistors' contact heads, and every device outside the groups (the tails, the "
        "bias, the replica, the pass device) varies too. The full Monte Carlo below holds all of them.\n"
        "- The gain is the output change per mV of gate voltage on the first-named side less the second "
        "(per % of value for the resistors), the mean of the two sides' measured gains. Divide by 5/3 to "
        "refer it to the amplifier input.\n\n").format(state=1e3 * max(case["state_error"] for case in cases.values()))
    text += f"The runs are these, {sr.netlist_text(kinds)}:\n\n"
    text += "".join(f"- ``{command}``\n" for command in commands) + "\n"

    title = "Groups"
    text += f"{title}\n{'-' * len(title)}\n\n"
    first = cases[labels[0]]
    rows = [[group.label, devices[group.name][1], devices[group.name][0], sigma_text(first["groups"][group.name])]
            for group in contrib.GROUPS]
    text += sr.rst_table(["Group", "Sides", "Units a side, W/L (um)", "Sigma of the difference"], rows) + "\n"

    for load, load_label, _ in LOADS:
        title = f"Sigma at the output, {load_label}"
        text += f"{title}\n{'-' * len(title)}\n\n"
        text += ("Each corner gives the gain (mV at the output per mV, or per %) and the sigma at the output "
                 "in mV.\n\n")
        header = ["Group"]
        for label in labels:
            header += [f"{label} gain", "mV"]
        rows = []
        for group in contrib.GROUPS:
            row = [group.label]
            for label in labels:
                entry = cases[label]["groups"][group.name]
                row += [gain_text(entry, load), f"{entry[f'out_{load}']:.2f}"]
            rows.append(row)
        total = ["root-sum-square"]
        for label in labels:
            total += ["", f"{cases[label][f'total_{load}']:.2f}"]
        rows.append(total)
        text += sr.rst_table(header, rows) + "\n"

    title = "Against the full Monte Carlo"
    text += f"{title}\n{'-' * len(title)}\n\n"
    text += (f"The dc bench with {SAMPLES} mismatch samples at {SAMPLED_SUPPLY} V gives the sigma of the output "
             "with every mismatch term of the kit. The sum of the groups is the root-sum-square above.\n\n")
    rows = []
    for corner in SAMPLED_CORNERS:
        label = f"{corner}, {SAMPLED_SUPPLY} V"
        row = [label]
        for load, _, _ in LOADS:
            row += [f"{cases[label][f'total_{load}']:.2f}", f"{sampled[corner, load]:.2f}"]
        rows.append(row)
    header = ["Corner"]
    for _, load_label, _ in LOADS:
        header += [f"groups {load_label} (mV)", f"{SAMPLES} samples {load_label} (mV)"]
    text += sr.rst_table(header, rows) + "\n"
    spread = max(abs(cases[f"{corner}, {SAMPLED_SUPPLY} V"][f"total_{load}"] / sampled[corner, load] - 1)
                 for corner in SAMPLED_CORNERS for load, _, _ in LOADS)
    text += (f"The groups give the sampled sigma to within {spread * 100:.0f} %, while {SAMPLES} samples know a sigma "
             f"only to about {164.5 / math.sqrt(2 * (SAMPLES - 1)):.0f} % (90 % interval), so what the groups leave out "
             "is too small for these samples to resolve.\n\n")

    title = "Systematic part"
    text += f"{title}\n{'-' * len(title)}\n\n"
    text += ("The output without mismatch, less 1.5 V. The dc bench gives it at 1.75 and 1.95 V from a transient, and "
             "the contrib bench's unperturbed macro at each corner's own supply from the operating point. "
             "The plan budgets 3 mV at every corner and load.\n\n")
    rows = []
    for corner, supply, source in systematic:
        found = systematic[corner, supply, source]
        rows.append([corner, f"{supply} V", source, f"{found['light']:+.1f}", f"{found['full']:+.1f}",
                     f"{found['full'] - found['light']:+.1f}"])
    text += sr.rst_table(["Corner", "Supply", "Bench", "0.1 mA (mV)", "10 mA (mV)", "Load shift (mV)"], rows) + "\n"

    title = "Largest contributors"
    text += f"{title}\n{'-' * len(title)}\n\n"
    paragraphs = []
    for load, load_label, _ in LOADS:
        ranked = largest(cases.values(), load)
        names = [f"the {label_of(name)} ({share * 100:.0f} %)" for name, share in ranked]
        paragraphs.append(f"At {load_label} the largest contributors are {sr.listing(names)}, as mean shares of the "
                          "output variance over the corners above.")
    worst_error = max(systematic, key=lambda key: max(abs(value) for value in systematic[key].values()))
    load, error = max(systematic[worst_error].items(), key=lambda item: abs(item[1]))
    load_label = next(text for name, text, _ in LOADS if name == load)
    paragraphs.append(f"The systematic part is largest at {worst_error[0]}, {worst_error[1]} V and {load_label}, "
                      f"{error:+.1f} mV, against the plan's 3 mV.")
    worst = max(labels, key=lambda label: cases[label]["total_light"])
    paragraphs.append(f"The groups' root-sum-square is largest at {worst}, {cases[worst]['total_light']:.2f} mV at "
                      "0.1 mA, against the plan's budget of 4 mV sigma at the output.")
    text += "\n\n".join(paragraphs) + "\n"
    sr.write_file(sr.ROOT / args.record, text)


def main():
    args = sr.record_args("build/contrib", "doc/records/contributions.rst", 2)
    config = sr.load_config(sr.CONFIG)
    out = Path(args.out)

    # GAINS
    runs = [(",".join(CORNERS), None, out / "run"), (EXTRA_CORNER, f"vdd={EXTRA_SUPPLY}", out / "run_extra")]
    cases, labels, commands = {}, [], []
    for corner, at, folder in runs:
        text = sr.simulate_logs(sr.CONFIG, BENCH, folder, corner, at=at, jobs=args.jobs,
                                log=sr.ROOT / folder / "sim.log", schematic=True)
        commands.append(f"signoff sim {sr.CONFIG} {BENCH} --corner {corner}" + (f" --at {at}" if at else "")
                        + f" --schematic -j {args.jobs} --out {folder}")
        for name in corner.split(","):
            where = f"{name} {at}" if at else name
            supply = at.partition("=")[2] if at else supply_of(config, name)
            label = f"{name}, {supply} V"
            cases[label] = read_case(sr.read_printed(sr.ROOT / case_log(text, folder, where)), where)
            labels.append(label)
    labels = sorted(labels, key=lambda label: (CORNERS.index(label.split(",")[0]), label))
    kinds = sr.netlists(out / "run")
    if any(kind != "schematic" for _, kind in kinds):
        raise sr.RecordError(f"{out / 'run'} used an extracted netlist")
    devices = describe(sr.ROOT / out / "run" / "spec" / BENCH / CORNERS[0] / "cells.spice")

    # SYSTEMATIC
    folder = out / "dc"
    figures, text = sr.simulate(sr.CONFIG, ["dc"], folder, ",".join(CORNERS), at="vdd=" + ",".join(SUPPLIES),
                                samples=0, jobs=args.jobs, log=sr.ROOT / folder / "sim.log", schematic=True)
    commands.append(f"signoff sim {sr.CONFIG} dc --corner {','.join(CORNERS)} --samples 0 --at vdd="
                    f"{','.join(SUPPLIES)} --schematic -j {args.jobs} --out {folder}")
    systematic = {}
    for corner in CORNERS:
        for supply in SUPPLIES:
            where = f"{corner} vdd={supply}"
            found = bench_figures(figures, text, "dc", where)
            systematic[corner, supply, "dc"] = {
                load: (dc_value(found, name, where) - contrib.VOUT_NOMINAL) * 1e3 for load, _, name in LOADS}
        label = f"{corner}, {supply_of(config, corner)} V"
        systematic[corner, supply_of(config, corner), BENCH] = {
            load: (cases[label][f"vout_{load}"] - contrib.VOUT_NOMINAL) * 1e3 for load, _, _ in LOADS}
    systematic = dict(sorted(systematic.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1:])))

    # SAMPLES
    folder = out / "samples"
    figures, text = sr.simulate(sr.CONFIG, ["dc"], folder, ",".join(SAMPLED_CORNERS), at=f"vdd={SAMPLED_SUPPLY}",
                                samples=SAMPLES, jobs=args.jobs, log=sr.ROOT / folder / "sim.log",
                                schematic=True)
    commands.append(f"signoff sim {sr.CONFIG} dc --corner {','.join(SAMPLED_CORNERS)} --samples {SAMPLES} "
                    f"--at vdd={SAMPLED_SUPPLY} --schematic -j {args.jobs} --out {folder}")
    sampled = {}
    for corner in SAMPLED_CORNERS:
        where = f"{corner} vdd={SAMPLED_SUPPLY}"
        for load, _, name in LOADS:
            low, high, sigma = sr.figure(figures, "dc", where, name, mismatch=True)
            if sigma is None or not math.isfinite(sigma):
                raise sr.RecordError(f"dc at {where} printed no sigma of {name}")
            sampled[corner, load] = sigma * 1e3

    write_record(args, cases, labels, devices, systematic, sampled, commands, kinds)
    for label in labels:
        print(f"{BENCH} {label}: {cases[label]['total_light']:.2f} mV at 0.1 mA, "
              f"{cases[label]['total_full']:.2f} mV at 10 mA")
    print(f"wrote {args.record}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"contributions: {error}")
