import math
import os
import re
import subprocess
import sys
from pathlib import Path

import spice_io
from spice_io import BenchError, read_prints as read_values

ROOT = Path(__file__).resolve().parent.parent
UPPER_BLOCKS = ["ldo_drive.sp", "ldo_output.sp", "ldo_reg.sp", "ldo.sp"]

TARGET = 1.5
FIRST_CODE = 0
LAST_CODE = 31
UNTRIMMED_CODE = 16
BITS = 5
NOMINAL_STEP = 2.2e-3  # V a code, only to aim the first jump
MOST_READS = 10  # codes one search may read

LIGHT_LOAD = 1e-4
FULL_LOAD = 1e-2
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
SUPPLIES = {"low": 1.75, "high": 1.95}

# An operating point this far from the settled transient is another state of the self-biased
# loops, not a numerical error.
STATE_TOLERANCE = 0.1e-3
REGULATING = (1.4, 1.6)

# The two decks run the same transient on the same draw, so they agree to rounding.
DRAW_TOLERANCE = 5e-6

# A failed operating point falls back to a transient one, which can leave the self-biased loops
# in any state, so its note counts as an error.
ERROR_WORDS = re.compile(r"^\s*(error|.*\berror:|fatal|.*singular matrix|.*timestep too small|"
                         r".*no convergence|.*no such command|warning from checkvalid|"
                         r"note: transient op)", re.I)


# SEARCH

def bits(code):
    if not FIRST_CODE <= code <= LAST_CODE:
        raise BenchError(f"code {code} is outside {FIRST_CODE} to {LAST_CODE}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def check_monotonic(means):
    """The means of the codes read must rise with the code."""
    codes = sorted(means)
    for lower, upper in zip(codes, codes[1:]):
        if means[upper] <= means[lower]:
            raise BenchError(f"the output does not rise from code {lower} ({means[lower]:.6f} V) "
                             f"to code {upper} ({means[upper]:.6f} V)")


def local_step(means, code):
    """Output change a code, between the given code and the nearest other code read."""
    others = [other for other in means if other != code]
    if not others:
        return NOMINAL_STEP
    other = min(others, key=lambda candidate: (abs(candidate - code), candidate))
    return (means[other] - means[code]) / (other - code)


def search(measure, target=TARGET, start=UNTRIMMED_CODE, most_reads=MOST_READS):
    """The code whose mean output is nearest the target, and the means of every code read.

    measure(code) gives the mean output at that code. The search jumps by the error over the
    measured step, then walks to the neighbour on the target's side until that one is no nearer.
    """
    means = {}

    def read(code):
        if code not in means:
            if len(means) >= most_reads:
                raise BenchError(f"no code found after {most_reads} reads ({table(means)})")
            value = measure(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"code {code} gave {value!r}, not an output voltage")
            means[code] = float(value)
            check_monotonic(means)
        return means[code] - target

    def nearest():
        return min(means, key=lambda code: (abs(means[code] - target), code))

    # jumps
    code = start
    error = read(code)
    while True:
        guess = round(code - error / local_step(means, code))
        guess = min(max(guess, FIRST_CODE), LAST_CODE)
        if guess == code or guess in means:
            break
        read(guess)
        code = nearest()
        error = means[code] - target

    # walk to the neighbour on the target's side
    code = nearest()
    while True:
        error = means[code] - target
        if error == 0:
            break
        neighbour = code - 1 if error > 0 else code + 1
        if not FIRST_CODE <= neighbour <= LAST_CODE:
            step = local_step(means, code)
            if abs(error) > step / 2:
                raise BenchError(f"code {code} is the end of the range and is {error * 1e3:+.2f} mV "
                                 f"from {target} V, more than half its step of {step * 1e3:.2f} mV")
            break
        if abs(read(neighbour)) < abs(error):
            code = neighbour
        else:
            break
    return code, means


def table(means):
    return ", ".join(f"{code}: {means[code]:.6f} V" for code in sorted(means))


# DECKS

def source(name, plus, minus, dc, points):
    pwl = " ".join(f"{time:g} {value:g}" for time, value in points)
    return f"{name} {plus} {minus} dc {dc:g} pwl({pwl})"


def alter_points(name, points):
    return f"alter @{name}[pwl] = [ {' '.join(f'{time:g} {value:g}' for time, value in points)} ]"


# Settled transient at the untrimmed code, 27 C and 1.8 V, with EN at 1 us and then light and
# full load. Each window opens 2 us or more after the end of its edge, and its two halves are
# compared. The windows read settled levels alone, so the step limit is 50 ns rather than the
# 10 ns of the other benches.
UNTRIMMED_TRAN = "tran 50n 13u"
UNTRIMMED_WINDOWS = {"untrimmed_light": (8e-6, 9e-6), "untrimmed_full": (12e-6, 13e-6)}
UNTRIMMED_LOAD = [(0, 0), (1.01e-6, 0), (1.02e-6, LIGHT_LOAD), (9e-6, LIGHT_LOAD), (10e-6, FULL_LOAD)]
ENABLE = [(0, 0), (1e-6, 0), (1.01e-6, SEARCH_VDD)]
STEADY = [(0, SEARCH_VDD), (1e-6, SEARCH_VDD)]

# Trimmed transient at the corner's temperature, light and full load at the low supply and then
# full and light at the high one, each edge 1 us. The output settles slowest after EN, at ss_cold
# and light load, so the first window opens 9 us after EN.
TRIMMED_TRAN = "tran 50n 23u"
TRIMMED_WINDOWS = {"light_low": (10e-6, 11e-6), "full_low": (14e-6, 15e-6),
                   "full_high": (18e-6, 19e-6), "light_high": (22e-6, 23e-6)}
TRIMMED_LOAD = [(0, 0), (1.01e-6, 0), (1.02e-6, LIGHT_LOAD), (11e-6, LIGHT_LOAD), (12e-6, FULL_LOAD),
                (19e-6, FULL_LOAD), (20e-6, LIGHT_LOAD)]
LINE_EDGE = (15e-6, 16e-6)

# A window whose halves differ by more than this is still moving.
SETTLE_TOLERANCE = 20e-6


def fixture(title, header, netlist):
    """The circuit both decks share, with the sources at the untrimmed transient's waveforms."""
    levels = [SEARCH_VDD * bit for bit in bits(UNTRIMMED_CODE)]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'blocks' / name}" for name in UPPER_BLOCKS]
    lines += [
        source("vsup", "sup", "0", SEARCH_VDD, STEADY),
        "rsup sup vin 0.5",
        "vref0 ref0 0 {vref}",
        "rref ref0 vref 10k",
        source("ven", "en0", "0", SEARCH_VDD, ENABLE),
        "ren en0 en 1k",
    ]
    for bit, level in enumerate(levels):
        lines += [source(f"vtrim{bit}", f"trimpin{bit}", "0", level, [(0, level), (1e-6, level)]),
                  f"rtrim{bit} trimpin{bit} trim{bit} 1k"]
    lines += [
        f"xdut vin vout vref en 0 {' '.join(f'trim{bit}' for bit in range(BITS))} ldo",
        source("iload", "vout", "0", LIGHT_LOAD, UNTRIMMED_LOAD),
        ".save v(vout)",
    ]
    return lines


def untrimmed_commands():
    """The transient both decks run first, on which the draw is compared."""
    return ["set numdgt=10", "option noinit", f"option temp={SEARCH_TEMP}", UNTRIMMED_TRAN,
            *window_commands(UNTRIMMED_WINDOWS)]


def window_names(windows):
    return [f"{name}{part}" for name in windows for part in ("", "_early", "_late")]


def window_commands(windows):
    """The output's average over each window and over each of its halves."""
    commands = []
    for name, (start, stop) in windows.items():
        middle = (start + stop) / 2
        for part, begin, end in (("", start, stop), ("_early", start, middle), ("_late", middle, stop)):
            commands.append(f"meas tran {name}{part} avg v(vout) from={begin:g} to={end:g}")
    commands.append(f"print {' '.join(window_names(windows))}")
    return commands


def code_commands(code, vdd=SEARCH_VDD):
    return [f"alter vtrim{bit} dc = {vdd * level:g}" for bit, level in enumerate(bits(code))]


def operating_commands(code):
    """Operating points at the code, 27 C and 1.8 V, at both loads."""
    commands = code_commands(code)
    for name, load in (("op_light", LIGHT_LOAD), ("op_full", FULL_LOAD)):
        commands += [f"alter iload dc = {load:g}", "op", f"let {name} = v(vout)", f"print {name}"]
    return commands


def supply_points(low, high):
    start, stop = LINE_EDGE
    return [(0, low), (start, low), (stop, high)]


def trimmed_commands(code, temp):
    """The trimmed transient at the corner's temperature, after the untrimmed one."""
    low, high = SUPPLIES["low"], SUPPLIES["high"]
    start, stop = LINE_EDGE
    enable = [(0, 0), (1e-6, 0), (1.01e-6, low), (start, low), (stop, high)]
    commands = [alter_points("vsup", supply_points(low, high)), alter_points("ven", enable),
                alter_points("iload", TRIMMED_LOAD)]
    for bit, level in enumerate(bits(code)):
        points = supply_points(low, high) if level else [(0, 0), (1e-6, 0)]
        commands.append(alter_points(f"vtrim{bit}", points))
    return commands + [f"option temp={temp:g}", TRIMMED_TRAN, *window_commands(TRIMMED_WINDOWS)]


def write_deck(path, lines, commands=None):
    text = list(lines)
    if commands is not None:
        text += [".control", *commands, ".endc"]
    text.append(".end")
    path.write_text("\n".join(text) + "\n")
    return path


# SIMULATOR OUTPUT

def check_log(text, where):
    errors = [line.strip() for line in text.splitlines() if ERROR_WORDS.match(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]} ({where})")


def settled_values(text, windows):
    """Each window's average, once its two halves agree."""
    values = read_values(text, window_names(windows))
    for name in windows:
        drift = values[f"{name}_late"] - values[f"{name}_early"]
        if abs(drift) > SETTLE_TOLERANCE:
            raise BenchError(f"{name} moves by {drift * 1e6:+.1f} uV within its window, so it has not settled")
    return {name: values[name] for name in windows}


class Session:
    """ngspice in pipe mode on one deck, fed a group of commands at a time."""

    def __init__(self, deck):
        self.log_path = deck.with_suffix(".log")
        self.log = open(self.log_path, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def send(self, commands):
        """The output of the commands, up to an echoed mark."""
        self.count += 1
        mark = f"trimsearch_mark_{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice stopped, see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise BenchError(f"ngspice stopped before the end of its commands, see {self.log_path}")
        text = "".join(lines)
        check_log(text, self.log_path)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            remainder = self.process.stdout.read()
            self.log.write(remainder)
            status = self.process.wait()
        else:
            status = self.process.returncode
        self.log.close()
        return status

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def run_batch(deck):
    return spice_io.run_batch(deck, ERROR_WORDS)


# RUNS

def check_state(name, value, reference=None):
    low, high = REGULATING
    if not low <= value <= high:
        raise BenchError(f"{name} = {value:.6f} V is outside {low} to {high} V, so the regulator is not regulating")
    if reference is not None and abs(value - reference) > STATE_TOLERANCE:
        raise BenchError(f"{name} = {value:.6f} V is {(value - reference) * 1e3:+.3f} mV from the settled "
                         f"transient, so the operating point is another state")


def run_search(deck):
    """The untrimmed transient and the code search, in one session at 27 C and 1.8 V."""
    session = Session(deck)
    try:
        session.send([])
        untrimmed = settled_values(session.send(untrimmed_commands()), UNTRIMMED_WINDOWS)
        # The plain Newton solve from zero never converges on this circuit, so the operating points
        # go straight to gmin stepping, which saves a quarter of their time.
        session.send(["option noopiter"])
        loads = {}

        def measure(code):
            values = read_values(session.send(operating_commands(code)), ["op_light", "op_full"])
            for name, value in values.items():
                check_state(f"{name} at code {code}", value)
            loads[code] = (values["op_light"], values["op_full"])
            return (values["op_light"] + values["op_full"]) / 2

        code, means = search(measure)
        light, full = loads[UNTRIMMED_CODE]
        check_state("op_light at the untrimmed code", light, untrimmed["untrimmed_light"])
        check_state("op_full at the untrimmed code", full, untrimmed["untrimmed_full"])
    except BaseException:
        session.kill()
        raise
    status = session.close()
    if status != 0:
        raise BenchError(f"ngspice exited with {status}, see {session.log_path}")
    return untrimmed, code, means, loads


def run_measurement(deck):
    text = run_batch(deck)
    values = settled_values(text, {**UNTRIMMED_WINDOWS, **TRIMMED_WINDOWS})
    for name in TRIMMED_WINDOWS:
        check_state(name, values[name])
    return values


def figures(untrimmed, code, means, loads, measured):
    difference = measured["untrimmed_light"] - untrimmed["untrimmed_light"]
    if abs(difference) > DRAW_TOLERANCE:
        raise BenchError(f"the untrimmed output is {untrimmed['untrimmed_light']:.7f} V in the search deck and "
                         f"{measured['untrimmed_light']:.7f} V in the measurement deck, so they carry "
                         "different draws")
    light, full = loads[code]
    state = max(abs(loads[UNTRIMMED_CODE][0] - untrimmed["untrimmed_light"]),
                abs(loads[UNTRIMMED_CODE][1] - untrimmed["untrimmed_full"]))
    out = {
        "trim_code": code,
        "codes_read": len(means),
        "trim_step_mv": local_step(means, code) * 1e3,
        "trim_error_mv": (means[code] - TARGET) * 1e3,
        "vout_search_light_v": light,
        "vout_search_full_v": full,
        "vout_untrimmed_search_v": untrimmed["untrimmed_light"],
        "vout_untrimmed_measure_v": measured["untrimmed_light"],
        "draw_difference_uv": difference * 1e6,
        "state_error_mv": state * 1e3,
    }
    for name in TRIMMED_WINDOWS:
        out[f"vout_trimmed_{name}_v"] = measured[name]
    return out


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"trimsearch: {missing} is not set, so this is not a signoff run")
    except ValueError:
        sys.exit(f"trimsearch: SIGNOFF_TEMP = {os.environ['SIGNOFF_TEMP']} is not a number")
    where = f"{os.environ.get('SIGNOFF_CORNER', 'a corner')} sample {os.environ.get('SIGNOFF_SEED', 'none')}"

    try:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        search_deck = write_deck(folder / "trimsearch_search.sp",
                                 fixture(f"* trim code search, {where}", header, netlist))
        untrimmed, code, means, loads = run_search(search_deck)
        measure_deck = write_deck(folder / "trimsearch_measure.sp",
                                  fixture(f"* trimmed output at code {code}, {where}", header, netlist),
                                  untrimmed_commands() + trimmed_commands(code, temp))
        measured = run_measurement(measure_deck)
        values = figures(untrimmed, code, means, loads, measured)
    except (BenchError, OSError) as error:
        sys.exit(f"trimsearch: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.8g}" if isinstance(value, float) else f"{name} = {value}")
    for name in TRIMMED_WINDOWS:
        print(f"vout_trimmed_v = {measured[name]:.8g}")


if __name__ == "__main__":
    main()
