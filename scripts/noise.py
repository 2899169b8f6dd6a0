import argparse
import json
import math
import sys
from pathlib import Path

import simrecords as sr

CORNER = "tt"
BENCH = "noise"
DENSITY_FILE = "noise_density.txt"
SWEEP = (10.0, 10e6)
BAND = (10.0, 100e3)
POINTS = [(1e3, "1 kHz", "onoise_1k_nv"), (10e3, "10 kHz", "onoise_10k_nv"),
          (100e3, "100 kHz", "onoise_100k_nv"), (1e6, "1 MHz", "onoise_1meg_nv")]
FIGURES = [name for _, _, name in POINTS] + [
    "integ_10_100k_uv", "integ_10_10meg_uv", "rref_1k_nv", "rref_10_100k_uv",
    "rtest_kohm", "rtest_nv", "thermal_nv", "res_noise_ratio"]

# The bench prints five digits and ngspice fits its own power law, so the file and the printed
# figures may differ this much.
POINT_TOLERANCE = 1e-3
INTEGRAL_TOLERANCE = 0.01
THERMAL_TOLERANCE = 0.05  # resistor density against sqrt(4kTR)


# DENSITY FILE

def read_density(path):
    """Frequencies (Hz) and output noise density (V/rtHz) from ngspice's wrdata of onoise_spectrum."""
    freqs, density = sr.read_columns(path, 2)
    if freqs[0] <= 0 or min(density) < 0:
        raise sr.RecordError(f"{path}: a frequency of zero or below, or a negative density")
    return freqs, density


def points_per_decade(freqs):
    return round((len(freqs) - 1) / math.log10(freqs[-1] / freqs[0]))


def covers(freqs, low, high):
    # wrdata keeps ten digits, so a sweep end can miss its decade by a few parts in 1e10
    return freqs[0] <= low * (1 + 1e-9) and freqs[-1] >= high * (1 - 1e-9)


# INTERPOLATION AND INTEGRAL
# The power (V^2/Hz) is taken as a power law of frequency between points, as ngspice does for
# onoise_total. That is exact for white and 1/f noise, where the trapezoid rule on a log grid is not.

def power_at(freq, f1, f2, s1, s2):
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (freq - f1) / (f2 - f1)
    return s1 * (freq / f1) ** (math.log(s2 / s1) / math.log(f2 / f1))


def density_at(freqs, density, freq):
    if not covers(freqs, freq, freq):
        raise sr.RecordError(f"{freq:g} Hz is outside the density's {freqs[0]:g} to {freqs[-1]:g} Hz")
    freq = min(max(freq, freqs[0]), freqs[-1])
    for index in range(len(freqs) - 1):
        f1, f2 = freqs[index], freqs[index + 1]
        if f1 <= freq <= f2:
            return math.sqrt(power_at(freq, f1, f2, density[index] ** 2, density[index + 1] ** 2))
    raise sr.RecordError(f"no interval holds {freq:g} Hz")


def segment_power(f1, f2, s1, s2):
    """Integral of the power from f1 to f2, for a power law through (f1, s1) and (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def integrate_rms(freqs, density, low, high):
    """RMS voltage of the density from low to high (Hz), with band ends between points allowed."""
    if not low < high:
        raise sr.RecordError(f"empty band {low:g} to {high:g} Hz")
    if not covers(freqs, low, high):
        raise sr.RecordError(f"band {low:g} to {high:g} Hz is outside the density's "
                             f"{freqs[0]:g} to {freqs[-1]:g} Hz")
    total = 0.0
    for index in range(len(freqs) - 1):
        f1, f2 = freqs[index], freqs[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if start >= stop:
            continue
        s1, s2 = density[index] ** 2, density[index + 1] ** 2
        total += segment_power(start, stop, power_at(start, f1, f2, s1, s2), power_at(stop, f1, f2, s1, s2))
    return math.sqrt(total)


# RECORD

def check_figures(values):
    found = {}
    for name in FIGURES:
        value = values.get(name, (None,))[0]
        if value is None or not math.isfinite(value):
            raise sr.RecordError(f"{BENCH} at {CORNER} printed no value for {name}")
        found[name] = value
    return found


def check_density(found, freqs, density):
    """The written density must match the printed points and integral, so both come from one run."""
    if not covers(freqs, *SWEEP):
        raise sr.RecordError(f"density covers {freqs[0]:g} to {freqs[-1]:g} Hz, "
                             f"not {SWEEP[0]:g} to {SWEEP[1]:g} Hz")
    for freq, _, name in POINTS:
        written = 1e9 * density_at(freqs, density, freq)
        if abs(written - found[name]) > POINT_TOLERANCE * found[name]:
            raise sr.RecordError(f"{name} is {found[name]:g} but the density file gives {written:g} nV/rtHz")
    integral = 1e6 * integrate_rms(freqs, density, *BAND)
    if abs(integral - found["integ_10_100k_uv"]) > INTEGRAL_TOLERANCE * found["integ_10_100k_uv"]:
        raise sr.RecordError(f"integ_10_100k_uv is {found['integ_10_100k_uv']:g} but the density file "
                             f"integrates to {integral:g} uV")
    return integral


def resistor_text(found):
    ratio = found["res_noise_ratio"]
    text = (f"The resistor check biases one divider unit (res_high_po, w 1.41 um, l 65 um, body at ground) with "
            f"an ideal 20 uA source and compares its noise density at 10 kHz with the thermal noise "
            f"sqrt(4kTR) of its resistance V/I. It gives {found['rtest_nv']:.2f} nV/rtHz against "
            f"{found['thermal_nv']:.2f} nV/rtHz for {found['rtest_kohm']:.2f} kOhm, a ratio of {ratio:.4f}.")
    if abs(ratio - 1) <= THERMAL_TOLERANCE:
        return text + (" The poly resistor makes its thermal noise in .noise, so the divider and the other "
                       "res_high_po units are in the figures above.\n")
    if ratio < THERMAL_TOLERANCE:
        return text + (" The poly resistor is silent in .noise, so the noise of the divider and of every other "
                       "res_high_po unit is missing from the figures above, and they read low.\n")
    return text + (f" The poly resistor's noise differs from its thermal noise by a factor of {ratio:.2f} in "
                   f"density, so the figures above carry the divider's noise in error.\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/noise")
    parser.add_argument("--record", default="doc/records/noise.rst")
    args = parser.parse_args()

    run = f"signoff sim {sr.CONFIG} {BENCH} --corner {CORNER}"
    figures, output = sr.simulate(sr.CONFIG, [BENCH], args.out, CORNER, log=sr.ROOT / args.out / "sim.log")
    if (BENCH, CORNER, False) not in figures:
        raise sr.RecordError(f"{run} printed no figures:\n{output[-2000:]}")
    kinds = sr.netlists(args.out)
    found = check_figures(figures[(BENCH, CORNER, False)])
    freqs, density = read_density(sr.ROOT / args.out / "spec" / BENCH / CORNER / DENSITY_FILE)
    integral = check_density(found, freqs, density)
    netlist = "extracted" if any(kind != "schematic" for _, kind in kinds) else "schematic"

    data = {"freqs": freqs, "density_v_rthz": density, "integral_10_100k_uv": found["integ_10_100k_uv"],
            "run": run, "netlist": netlist}
    sr.write_file(sr.ROOT / args.out / "noise.json", json.dumps(data))

    # TEXT
    text = "Output noise at 10 mA\n=====================\n\n"
    text += sr.generated_note("make noise", "scripts/noise.py")
    text += (
        "The noise bench runs .noise on the macro at tt with an ideal 10 mA current sink at VOUT, VIN fed "
        "through 0.5 ohm, VREF through 10 kOhm and EN through 1 kOhm. The output noise is taken at VOUT from "
        f"10 Hz to 10 MHz with {points_per_decade(freqs)} points a decade, and the input is the VREF source. "
        f"The run is ``{run}``, {sr.netlist_text(kinds)}.\n\n")

    text += "Density\n-------\n\n"
    text += sr.rst_table(["Frequency", "Output noise (nV/rtHz)"],
                         [[label, f"{found[name]:.1f}"] for _, label, name in POINTS]) + "\n"

    text += "Integrated noise\n----------------\n\n"
    text += sr.rst_table(["Band", "Output noise (uV rms)"],
                         [["10 Hz to 100 kHz", f"{found['integ_10_100k_uv']:.2f}"],
                          ["10 Hz to 10 MHz", f"{found['integ_10_10meg_uv']:.2f}"]]) + "\n"
    text += (
        "ngspice integrates the density over a whole sweep only, so the bench runs a second sweep from 10 Hz "
        "to 100 kHz and prints its onoise_total. The script integrates the written density over the same band, "
        "taking the power as a power law of frequency between points, and gets "
        f"{integral:.2f} uV rms.\n\n"
        "The 10 kOhm resistor in series with VREF belongs to the bench, not to the macro. Its thermal noise "
        "reaches the output with the divider's gain of 5/3 at low frequency, which gives "
        f"{found['rref_1k_nv']:.1f} nV/rtHz at 1 kHz and {found['rref_10_100k_uv']:.2f} uV rms of the "
        "10 Hz to 100 kHz figure, added in power. The noise of the reference itself is not included.\n\n")

    text += "Resistor check\n--------------\n\n"
    text += resistor_text(found) + "\n"
    text += (f"The density is kept in {Path(args.out) / 'noise.json'} for the datasheet plot, which is not "
             "drawn here.\n")

    sr.write_file(sr.ROOT / args.record, text)
    print(f"noise {CORNER}: " + ", ".join(f"{name}={found[name]:g}" for name in FIGURES))
    print(f"integral of the density file, 10 Hz to 100 kHz: {integral:.3f} uV")
    print(f"wrote {args.record} and {Path(args.out) / 'noise.json'}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"noise: {error}")
