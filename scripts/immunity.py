import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import simrecords as sr

BENCH = "immunity"
CORNER = "tt"
SUPPLY_V = 1.85
LOAD_A = 1e-3
FREQS = [1e6, 3e6, 10e6, 30e6, 100e6, 300e6, 1e9]
SHIFTS_MV = [10, 100]
TOP_V = 0.5
STEPS = 8
ROW_AMPLITUDE_V = 0.1
SUPPLY_RANGE_V = (1.75, 1.95)

# A step of a twentieth of the period from the start of the run costs minutes a point above
# 100 MHz, so there the bench paces its step from the sine's start and reads the mean over
# 0.2 us from 5.4 us, by which time the output has settled at 1 mA.
FAST_FROM_HZ = 300e6
FAST = {"tmean": 5.4e-6, "window": 0.2e-6, "pace": 3}

# the top point again on twice the steps, since at 1 GHz fixed steps of a twentieth and of an
# eightieth of the period gave shifts about 20 mV apart
CHECK = {"freq": 1e9, "amp": TOP_V, "pace": 6}


# SETTINGS

def settings(freq, amp, pace=None, fast=None):
    """The --at settings of one point. freq and amp may be names for the text, given fast."""
    values = {"vdd": SUPPLY_V, "iload": LOAD_A, "freq": freq, "amp": amp}
    if freq >= FAST_FROM_HZ if fast is None else fast:
        values.update(FAST)
    if pace is not None:
        values["pace"] = pace
    return [f"{name}={value if isinstance(value, str) else repr(value)}" for name, value in values.items()]


def command_text(freq="F", amp="A", fast=False):
    return (f"signoff sim {sr.CONFIG} {BENCH} --corner {CORNER} "
            + " ".join(f"--at {setting}" for setting in settings(freq, amp, fast=fast)))


def frequency_text(freq):
    return f"{freq / 1e9:g} GHz" if freq >= 1e9 else f"{freq / 1e6:g} MHz"


# READING

def read_shift(text, freq, amp):
    """shift_mv of the one immunity run in the output of signoff sim, which must be at freq and amp."""
    lines = {where: values for (bench, where, mismatch), values in sr.parse_figures(text).items()
             if bench == BENCH and not mismatch}
    if len(lines) != 1:
        raise sr.RecordError(f"{len(lines)} {BENCH} results where one is expected at "
                             f"{freq:g} Hz, {amp:g} V:\n{text[-2000:]}")
    (where, values), = lines.items()
    words = where.split()
    if words[0] != CORNER:
        raise sr.RecordError(f"{BENCH} ran at {words[0]}, not {CORNER}")
    found = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    for name, wanted in (("freq", freq), ("amp", amp)):
        try:
            value = float(found[name])
        except (KeyError, ValueError):
            raise sr.RecordError(f"{BENCH} at {where}: no readable {name}") from None
        if not math.isclose(value, wanted, rel_tol=1e-9):
            raise sr.RecordError(f"{BENCH} ran at {name}={value:g}, not {wanted:g}")
    shift = values.get("shift_mv", (None,))[0]
    if shift is None:
        raise sr.RecordError(f"{BENCH} at {where} printed no shift_mv")
    return shift


# BISECTION

class Point:
    """The shift at one frequency by amplitude, each amplitude simulated once."""

    def __init__(self, freq, simulate):
        self.freq = freq
        self.simulate = simulate
        self.shifts = {}

    def shift_at(self, amp):
        if amp not in self.shifts:
            self.shifts[amp] = self.simulate(self.freq, amp)
        return self.shifts[amp]


def bisect(shift_at, threshold, top=TOP_V, steps=STEPS):
    """Bracket (low, high] of the amplitude that first moves the mean by threshold (mV) in either sign,
    halved steps times from 0 to top, and the shift at high. The shift is taken to grow with the
    amplitude and to be zero at zero. high is None when top does not reach the threshold."""
    shift = shift_at(top)
    if abs(shift) < threshold:
        return {"low": top, "high": None, "shift": shift}
    low, high = 0.0, top
    for _ in range(steps):
        middle = (low + high) / 2
        value = shift_at(middle)
        if abs(value) >= threshold:
            high, shift = middle, value
        else:
            low = middle
    return {"low": low, "high": high, "shift": shift}


def contradictions(shifts, threshold, result):
    """Amplitudes whose shift does not fit a single crossing at the bracket."""
    high = math.inf if result["high"] is None else result["high"]
    return sorted(amp for amp, shift in shifts.items()
                  if (amp <= result["low"] and abs(shift) >= threshold)
                  or (amp >= high and abs(shift) < threshold))


def sweep(freq, simulate):
    point = Point(freq, simulate)
    results = {threshold: bisect(point.shift_at, threshold) for threshold in SHIFTS_MV}
    return {"freq": freq, "shifts": point.shifts, "results": results,
            "odd": {threshold: contradictions(point.shifts, threshold, results[threshold])
                    for threshold in SHIFTS_MV}}


# RUNS

class Runner:
    """Runs one point through signoff sim in its own folder and keeps the netlists that it used."""

    def __init__(self, out):
        self.out = Path(out)
        self.kinds = set()
        self.lock = threading.Lock()

    def __call__(self, freq, amp, pace=None):
        folder = self.out / f"{freq:.0f}Hz" / (f"{amp!r}V" + ("" if pace is None else f"_pace{pace}"))
        text = sr.run_sim(sr.CONFIG, [BENCH], folder, CORNER, at=settings(freq, amp, pace), jobs=1,
                          log=sr.ROOT / folder / "sim.log")
        shift = read_shift(text, freq, amp)
        kinds = sr.netlists(folder)
        if ("ldo_core", "extracted") not in kinds:
            raise sr.RecordError(f"the run in {folder} did not use the extracted ldo_core")
        with self.lock:
            self.kinds |= kinds
        print(f"{BENCH} {frequency_text(freq)}, {amp:.4f} V: {shift:+.3f} mV", flush=True)
        return shift


# RECORD

def amplitude_text(result):
    return f"more than {TOP_V:g} V" if result["high"] is None else f"{result['high']:.3f}"


def sign_text(sweep_result):
    signs = []
    for threshold in SHIFTS_MV:
        result = sweep_result["results"][threshold]
        if result["high"] is not None:
            signs.append((threshold, "down" if result["shift"] < 0 else "up"))
    if not signs:
        return "neither reached"
    if len({sign for _, sign in signs}) == 1:
        return signs[0][1]
    return ", ".join(f"{sign} at {threshold} mV" for threshold, sign in signs)


def table(sweeps):
    rows = []
    for point in sweeps:
        results = point["results"]
        rows.append([frequency_text(point["freq"])]
                    + [amplitude_text(results[threshold]) for threshold in SHIFTS_MV]
                    + [sign_text(point), f"{point['shifts'][TOP_V]:+.2f}", len(point["shifts"])])
    return sr.rst_table(["Frequency"] + [f"Amplitude for {threshold} mV (V)" for threshold in SHIFTS_MV]
                        + ["Mean moved", f"Shift at {TOP_V:g} V (mV)", "Runs"], rows)


def reached(sweeps, threshold):
    return [(point["freq"], point["results"][threshold]) for point in sweeps
            if point["results"][threshold]["high"] is not None]


def frequencies_text(freqs):
    return sr.listing(frequency_text(freq) for freq in freqs)


def ratio_text(result):
    if result["high"] is None:
        return f"more than {TOP_V / ROW_AMPLITUDE_V:g} times"
    low, high = f"{result['low'] / ROW_AMPLITUDE_V:.1f}", f"{result['high'] / ROW_AMPLITUDE_V:.1f}"
    return f"{high} times" if low == high else f"{low} to {high} times"


def crossed(check):
    """The shifts that the step check and the point it repeats put on different sides."""
    base, checked = check
    return [threshold for threshold in SHIFTS_MV if (abs(base) >= threshold) != (abs(checked) >= threshold)]


def findings(sweeps, check):
    """Paragraphs on what the curve shows, from the results alone."""
    first, last = SHIFTS_MV
    paragraphs = []
    found = reached(sweeps, first)
    if found:
        freq, result = min(found, key=lambda item: item[1]["high"])
        text = (f"The output is most susceptible at {frequency_text(freq)}, where {result['high']:.3f} V moves "
                f"its mean by {first} mV.")
        falls = [freq for freq, result in found if result["shift"] < 0]
        rises = [freq for freq, result in found if result["shift"] > 0]
        moves = ([f"falls at {frequencies_text(falls)}"] if falls else []) + (
            [f"rises at {frequencies_text(rises)}"] if rises else [])
        text += f" At that shift the mean {' and '.join(moves)}."
        outside = [(freq, result) for freq, result in found if SUPPLY_V - result["high"] < SUPPLY_RANGE_V[0]]
        troughs = [SUPPLY_V - result["high"] for _, result in outside]
        if len(outside) == len(found):
            text += (f" Every amplitude found is above the row's {ROW_AMPLITUDE_V:g} V, so at each of them the "
                     f"supply leaves the specified {SUPPLY_RANGE_V[0]:g} to {SUPPLY_RANGE_V[1]:g} V, with troughs "
                     f"of {min(troughs):.3f} to {max(troughs):.3f} V.")
        elif outside:
            text += (f" At {frequencies_text(freq for freq, _ in outside)} the amplitude found takes the supply "
                     f"below the specified {SUPPLY_RANGE_V[0]:g} V.")
        paragraphs.append(text)

    quiet = [point for point in sweeps if point["results"][first]["high"] is None]
    if quiet:
        paragraphs.append(
            f"At {frequencies_text(point['freq'] for point in quiet)} even {TOP_V:g} V moves the mean by less than "
            f"{first} mV ({sr.listing(format(point['shifts'][TOP_V], '+.2f') for point in quiet)} mV).")
        if first in crossed(check) and CHECK["freq"] in [point["freq"] for point in quiet]:
            paragraphs[-1] += f" At {frequency_text(CHECK['freq'])} that depends on the step, as the step check below shows."
    if not reached(sweeps, last):
        largest = max(sweeps, key=lambda point: abs(point["shifts"][TOP_V]))
        paragraphs[-1] += (f" No frequency reaches {last} mV by {TOP_V:g} V, and the largest shift at "
                           f"{TOP_V:g} V is {largest['shifts'][TOP_V]:+.2f} mV, at {frequency_text(largest['freq'])}.")

    rows = [point for point in sweeps if point["freq"] in (10e6, 100e6)]
    if rows:
        paragraphs.append(
            f"The row supply_immunity holds the mean within {first} mV under a {ROW_AMPLITUDE_V * 1e3:g} mV sine at "
            f"10 and 100 MHz. The amplitude needed for {first} mV is "
            + sr.listing(f"{ratio_text(point['results'][first])} the row's at {frequency_text(point['freq'])}"
                      for point in rows) + ".")
    return "".join(paragraph + "\n\n" for paragraph in paragraphs)


def paper_text(sweeps, check):
    first, last = SHIFTS_MV
    text = (f"The immunity paper (Modeling and simulation of LDO regulator susceptibility to conducted "
            f"electromagnetic interference, Section II.D) counts a failure when the output's mean moves by "
            f"0.1 V, which is the {last} mV column. ")
    found = reached(sweeps, last)
    if found:
        freq, result = min(found, key=lambda item: item[1]["high"])
        text += (f"By that criterion the macro fails at {frequencies_text(freq for freq, _ in found)}, first at "
                 f"{result['high']:.3f} V at {frequency_text(freq)}. ")
    else:
        text += (f"By that criterion the macro holds to {TOP_V:g} V at every frequency. The paper's simulations "
                 f"raise the amplitude to 3 V (Section V.A), while this search stops at {TOP_V:g} V, so the "
                 "amplitude at which the macro fails by that criterion is not found here. ")
    text += ("The paper's measured immunity improves above 700 MHz, where the package, the bond wires and the "
             "board filter the disturbance (Section II.D). The bench has none of these, only the 0.5 ohm source, "
             "so the amplitudes here are those at the supply pin itself.")
    tail = []
    for point in reversed(sweeps):
        if point["results"][first]["high"] is not None:
            break
        tail.insert(0, point["freq"])
    if tail:
        text += f" Even so, {TOP_V:g} V moves the mean by less than {first} mV from {frequency_text(tail[0])} up"
        if first in crossed(check) and CHECK["freq"] in tail:
            text += (f" on the record's step, though at {frequency_text(CHECK['freq'])} the finer step of the "
                     "check reaches it")
        text += "."
    if reached(sweeps, first) and not found:
        text += (f" The project's row is ten times tighter than the paper's criterion, and it is the {first} mV "
                 f"column that finds the limits below {TOP_V:g} V.")
    return text + "\n\n"


def monotonic_text(sweeps):
    odd = [(point["freq"], threshold, point["odd"][threshold]) for point in sweeps for threshold in SHIFTS_MV
           if point["odd"][threshold]]
    if not odd:
        return ("At every frequency the runs fit a single crossing of each shift. Every amplitude tried at or "
                "below the bracket moved the mean less, and every one at or above it moved the mean more, "
                "including the runs of the other shift's search.\n\n")
    return ("The runs do not fit a single crossing at "
            + ", ".join(f"{frequency_text(freq)} for {threshold} mV (amplitudes "
                        + ", ".join(f"{amp:.3f}" for amp in amps) + " V)" for freq, threshold, amps in odd)
            + ". There the shift does not grow steadily with the amplitude, and the bisection gives one "
              "crossing of several.\n\n")


def check_text(check):
    base, checked = check
    text = (f"The step check repeats the {frequency_text(CHECK['freq'])} point at {CHECK['amp']:g} V with "
            f"``pace={CHECK['pace']}``, twice the steps, and reads {checked:+.2f} mV against {base:+.2f} mV. ")
    if crossed(check):
        return text + ("The finer step puts the shift on the other side of "
                       + " and ".join(f"{threshold} mV" for threshold in crossed(check))
                       + ", so the table at that frequency depends on the step.\n\n")
    return text + "Both lie on the same side of both shifts.\n\n"


def write_record(path, sweeps, kinds, check):
    resolution_mv = TOP_V / 2 ** STEPS * 1e3
    text = "Supply immunity at 1 mA\n=======================\n\n"
    text += sr.generated_note("make immunity", "scripts/immunity.py")
    text += (
        f"The immunity bench feeds the macro from {SUPPLY_V:g} V through 0.5 ohm with a {LOAD_A * 1e3:g} mA load "
        "and adds a sine at the supply pin from 5 us, after EN has risen at 1 us. The shift is the output's mean "
        "over whole periods of the sine against its mean over the microsecond before the sine starts. At each "
        f"frequency the script searches for the amplitude that moves the mean by {SHIFTS_MV[0]} mV and by "
        f"{SHIFTS_MV[1]} mV, in either sign, at {CORNER}. A run at {TOP_V:g} V comes first, and where it does not "
        f"reach the shift the table says more than {TOP_V:g} V. Otherwise the range from 0 to {TOP_V:g} V is "
        f"halved {STEPS} times, and the table gives the smallest amplitude that reached the shift, within "
        f"{resolution_mv:.2f} mV above the largest that did not. Zero amplitude is taken to give no shift and "
        "is not run. The two searches share the runs that they have in common.\n\n"
        f"Each run is ``{command_text()}`` with the frequency F and amplitude A of the point, "
        f"{sr.netlist_text(kinds)}. Up to 100 MHz the bench keeps the settings of the row supply_immunity, "
        "a step of a twentieth of the period from the start and the mean from 7 to 8 us. From "
        f"{frequency_text(FAST_FROM_HZ)} the run adds ``"
        + " ".join(f"--at {name}={value!r}" for name, value in FAST.items())
        + "``. The mean is then read over 0.2 us from 5.4 us, and the step is left to truncation error on a "
          "pacing sine at three times the frequency, about 22 steps a period from 5 us, with large steps before. "
          f"The record ran {sum(len(point['shifts']) for point in sweeps) + 1} points with the step check "
          "below, two at a time, each a single ngspice process.\n\n")

    text += "Result\n------\n\n"
    text += table(sweeps) + "\n"
    text += ("Mean moved gives the sign of the shift at the amplitude in the table, and Runs counts the "
             "amplitudes simulated at that frequency.\n\n")
    text += findings(sweeps, check)
    text += monotonic_text(sweeps)
    text += check_text(check)

    text += "Failure criterion\n-----------------\n\n"
    text += paper_text(sweeps, check)
    text += (".. image:: ../datasheet/immunity.png\n\n"
             "The curve is drawn by ``make plot-immunity`` (scripts/plots.py) from the same run.\n")
    sr.write_file(path, text)


def plot_data(sweeps, kinds):
    core = "extracted" if ("ldo_core", "extracted") in kinds else "schematic"
    return {"title": f"Sine amplitude at the supply pin that moves the output's mean, {CORNER}, "
                     f"{LOAD_A * 1e3:g} mA, {SUPPLY_V:g} V, {core} ldo_core, from make immunity "
                     f"(signoff sim {sr.CONFIG} {BENCH} at each point) on commit {sr.commit_text()}",
            "freqs": [point["freq"] for point in sweeps],
            "curves": {f"{threshold} mV": [point["results"][threshold]["high"] for point in sweeps]
                       for threshold in SHIFTS_MV},
            "top_v": TOP_V, "row_v": ROW_AMPLITUDE_V}


def main():
    args = sr.record_args("build/immunity", "doc/records/immunity.rst", 2)

    runner = Runner(args.out)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(sweep, freq, runner) for freq in FREQS]
        checked = pool.submit(runner, CHECK["freq"], CHECK["amp"], CHECK["pace"])
        try:
            sweeps = [future.result() for future in futures]
            check = (sweeps[FREQS.index(CHECK["freq"])]["shifts"][CHECK["amp"]], checked.result())
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    data = plot_data(sweeps, runner.kinds)
    sr.write_file(sr.ROOT / args.out / "immunity.json", json.dumps(data))
    write_record(sr.ROOT / args.record, sweeps, runner.kinds, check)
    for point in sweeps:
        print(f"{BENCH} {frequency_text(point['freq'])}: "
              + ", ".join(f"{threshold} mV at {amplitude_text(point['results'][threshold])}"
                          for threshold in SHIFTS_MV) + f", {sign_text(point)}")
    print(f"wrote {args.record} and {Path(args.out) / 'immunity.json'}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"immunity: {error}")
