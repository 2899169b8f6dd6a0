import csv
import re
import statistics
import sys
from pathlib import Path

import simrecords as sr

sys.path.insert(0, str(sr.ROOT / "model"))
import ldo_model as lm  # noqa: E402

CORNER = "tt"
CODES = 32
CENTRE = 16
SIGNOFF_RUN = "build/signoff/ldo"
CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_rchigh"]
UNTRIMMED_CORNERS = ["tt", "ss_cold", "ff_hot"]  # the corners of the specification's vout row
NUMBER = r"[-+0-9.eE]+"


# BENCH LOG

def read_trim_log(path):
    """Code 0's output and the 31 steps, in the order the trim bench prints them."""
    path = Path(path)
    if not path.is_file():
        raise sr.RecordError(f"{path} is missing")
    text = path.read_text(errors="replace")
    start = re.findall(rf"^vout_code0_v\s*=\s*({NUMBER})\s*$", text, re.M)
    steps = re.findall(rf"^step_mv\s*=\s*({NUMBER})\s*$", text, re.M)
    if len(start) != 1:
        raise sr.RecordError(f"{path}: {len(start)} values of vout_code0_v, one expected")
    if len(steps) != CODES - 1:
        raise sr.RecordError(f"{path}: {len(steps)} values of step_mv, {CODES - 1} expected")
    try:
        return float(start[0]), [float(step) for step in steps]
    except ValueError as error:
        raise sr.RecordError(f"{path}: {error}") from None


def levels(code0, steps_mv):
    out = [code0]
    for step in steps_mv:
        out.append(out[-1] + step / 1e3)
    return out


# NETLIST

def bar(netlist, name):
    """W and L of one instance of the divider's netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return float(params["w"]), float(params["l"])
            except (KeyError, ValueError):
                break
    raise sr.RecordError(f"{netlist} has no sized instance {name}")


def model_levels(netlist, measured_centre):
    """Model outputs at every code, with VREF plus the offset taken from code 16's output."""
    unit = lm.res_high_po(*bar(netlist, "xr1"))
    step = lm.res_high_po(*bar(netlist, "xs1"))
    r_top, r_bottom = lm.trim_divider(CENTRE, unit, step)
    reference = measured_centre / (1 + r_top / r_bottom)
    return [float(lm.trimmed_output(code, reference, 0.0, unit, step)) for code in range(CODES)], unit, step


# SIGN-OFF RUN

def read_values(run, row):
    """Every value of a row in a sign-off run's values.csv, grouped by corner."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise sr.RecordError(f"{path} is missing; run make signoff first")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != row:
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                raise sr.RecordError(f"{path}: row {row} at {entry['where']} has no number") from None
            found.setdefault(entry["where"].split()[0], []).append((entry["where"], value))
    if not found:
        raise sr.RecordError(f"{path} holds no value of row {row}")
    return found


def read_codes(run, corner):
    """The code found on each sample, from the trimsearch command logs of a sign-off run."""
    logs = sorted((Path(run) / "spec" / "trimsearch").glob(f"{corner}_sample_*/command.log"),
                  key=lambda log: int(log.parent.name.rpartition("_sample_")[2]))
    if not logs:
        raise sr.RecordError(f"{run} has no trimsearch logs at {corner}")
    codes = []
    for log in logs:
        found = re.findall(rf"^trim_code\s*=\s*({NUMBER})\s*$", log.read_text(errors="replace"), re.M)
        if len(found) != 1:
            raise sr.RecordError(f"{log}: {len(found)} values of trim_code, one expected")
        codes.append(int(round(float(found[0]))))
    return codes


def spread(values):
    numbers = [value for _, value in values]
    mean = statistics.fmean(numbers)
    worst = max(values, key=lambda item: abs(item[1] - 1.5))
    return mean, statistics.stdev(numbers), worst


def main():
    args = sr.record_args("build/trim", "doc/records/trim.rst", 1)
    netlist = sr.ROOT / "blocks" / "ldo_divider.sp"

    sr.simulate_logs(sr.CONFIG, "trim", args.out, CORNER, log=sr.ROOT / args.out / "sim.log")
    kinds = sr.netlists(args.out)
    code0, steps = read_trim_log(sr.ROOT / args.out / "spec" / "trim" / CORNER / "run.log")
    measured = levels(code0, steps)
    modelled, unit, step = model_levels(netlist, measured[CENTRE])

    untrimmed = read_values(SIGNOFF_RUN, "vout")
    trimmed = read_values(SIGNOFF_RUN, "vout_trimmed")
    codes = {corner: read_codes(SIGNOFF_RUN, corner) for corner in CORNERS}
    for corner in CORNERS:
        if corner not in trimmed:
            raise sr.RecordError(f"{SIGNOFF_RUN} has no vout_trimmed at {corner}")

    # OUTPUT AGAINST CODE
    text = "Output trim\n===========\n\n"
    text += sr.generated_note("make trim-record", "scripts/trim_record.py")
    text += (
        "The trim bench counts the code from 0 to 31 at 1 mA, one code every 3 us with 10 ns edges on the "
        "TRIM pins, and the output at each code is its mean over the last microsecond of the code. The run "
        f"is ``signoff sim {sr.CONFIG} trim --corner {CORNER}``, {sr.netlist_text(kinds)}. The model column is "
        "the model's trimmed output, with the unit and the step from the kit's res_high_po equation at the "
        f"netlist's sizes ({unit / 1e3:.2f} kOhm and {step:.1f} ohm) and VREF plus the offset taken from the "
        "bench's output at code 16.\n\n")
    rows = []
    for code in range(CODES):
        step_text = "" if code == 0 else f"{steps[code - 1]:.3f}"
        model_step = "" if code == 0 else f"{(modelled[code] - modelled[code - 1]) * 1e3:.3f}"
        rows.append([code, f"{measured[code]:.4f}", step_text, f"{modelled[code]:.4f}", model_step])
    text += sr.rst_table(["Code", "Output (V)", "Step (mV)", "Model (V)", "Model step (mV)"], rows) + "\n"
    worst = max(range(CODES), key=lambda code: abs(modelled[code] - measured[code]))
    text += (f"The steps run from {min(steps):.3f} to {max(steps):.3f} mV. The model's output differs from the "
             f"bench's by at most {abs(modelled[worst] - measured[worst]) * 1e3:.2f} mV (code {worst}).\n\n")

    # SPREAD
    text += "Trimmed and untrimmed spread\n----------------------------\n\n"
    text += (
        f"Both come from the sign-off run in {SIGNOFF_RUN} (``signoff run {sr.CONFIG}``), over its 30 "
        "mismatch samples at each corner. The untrimmed output is the vout row (code 16, 0.1 and 10 mA, "
        "1.75 and 1.95 V), which the specification runs at tt, ss_cold and ff_hot only. The trimmed output is the vout_trimmed row of the trimsearch bench, which finds "
        "each sample's code at 27 C and 1.8 V from the mean of its outputs at 0.1 and 10 mA, then holds it "
        "and reads 0.1 and 10 mA at 1.75 and 1.95 V at the corner's temperature. Worst is the value "
        "farthest from 1.5 V.\n\n")
    rows = []
    for corner in CORNERS:
        for name, values in (("untrimmed", untrimmed.get(corner)), ("trimmed", trimmed[corner])):
            if not values:
                if name == "untrimmed" and corner not in UNTRIMMED_CORNERS:
                    rows.append([corner, name, "not run", "", "", ""])
                    continue
                raise sr.RecordError(f"{SIGNOFF_RUN} has no {name} output at {corner}")
            mean, sigma, (where, value) = spread(values)
            rows.append([corner, name, f"{mean:.4f}", f"{sigma * 1e3:.2f}", f"{value:.4f}",
                         where.split(" ", 1)[1] if " " in where else where])
    text += sr.rst_table(["Corner", "Output", "Mean (V)", "Sigma (mV)", "Worst (V)", "Worst at"], rows) + "\n"
    text += "Codes found on samples 1 to 30, in order:\n\n"
    text += sr.rst_table(["Corner", "Lowest", "Highest", "Codes"],
                         [[corner, min(codes[corner]), max(codes[corner]),
                           " ".join(str(code) for code in codes[corner])] for corner in CORNERS]) + "\n"

    sr.write_file(sr.ROOT / args.record, text)
    print(f"wrote {args.record}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"trim record: {error}")
