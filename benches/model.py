import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ldo_model as lm  # noqa: E402
from spice_io import BenchError, read_prints, run_batch  # noqa: E402

DECK = ROOT / "benches" / "model.sp"
UPPER_BLOCKS = ["ldo_drive.sp", "ldo_output.sp", "ldo_reg.sp", "ldo.sp"]
FIGURE_HZ = 1e6
LIGHT_LOAD = 1e-4

# the frequency bands each fit reads
BAND_POLE = (1e4, 1e7)
BAND_SHUNT = (1e5, 3e6)
BAND_OUTPUT = (1e4, 1e6)
BAND_CAPACITOR = (1e4, 1e7)

AC_VECTORS = ["rejection", "gate_open", "gate_open_cff", "gate_admittance", "amp_gm", "x_admittance",
              "cg_current", "out_admittance", "cff_current", "cc_current", "cpsr_current"]
OP_VALUES = ["pass_gm", "pass_gds", "pass_cgs", "pass_cgd", "pass_id", "vout_load", "vout_light",
             "fb_load", "vref_load", "gate_load"]
ERROR_WORDS = re.compile(r"^\s*(error|.*\berror:|fatal|.*singular matrix|.*timestep too small)", re.I)


# DECK

def write_deck(folder, header, netlist, iload):
    """The bench's fixtures with the corner's header and netlist in place of the blocks."""
    lines = [f"* model fixtures at {os.environ.get('SIGNOFF_CORNER', 'a corner')}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'blocks' / name}" for name in UPPER_BLOCKS]
    lines.append(f".param iload={iload:g}")
    body = DECK.read_text().splitlines()[1:]
    for line in body:
        if line.startswith(".include ../blocks/") or line.startswith(".param vdd="):
            continue
        lines.append(line)
    path = Path(folder) / "model_run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck):
    return run_batch(deck, ERROR_WORDS)


# SIMULATOR OUTPUT

def read_wrdata(path, names):
    """Complex vectors written by wrdata: a frequency, real and imaginary part for each."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} does not parse: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 3 * len(names):
        raise BenchError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} lines, "
                         f"{3 * len(names)} columns expected")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds values that are not finite")
    freqs = table[:, 0]
    for column in range(3, table.shape[1], 3):
        if not np.allclose(table[:, column], freqs):
            raise BenchError(f"{path} has vectors on different frequencies")
    vectors = {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
               for index, name in enumerate(names)}
    return freqs, vectors


def band(freqs, low_high):
    low, high = low_high
    picked = (freqs >= low * 0.999) & (freqs <= high * 1.001)
    if picked.sum() < 3:
        raise BenchError(f"the sweep has fewer than three points from {low:g} to {high:g} Hz")
    return picked


def at_frequency(freqs, vector, frequency):
    index = int(np.argmin(np.abs(freqs - frequency)))
    if abs(freqs[index] / frequency - 1) > 1e-6:
        raise BenchError(f"the sweep has no point at {frequency:g} Hz")
    return vector[index]


# FITS

def fit(op, freqs, vectors):
    """The model's parameters from the fixtures' operating point and sweeps."""
    def pole(vector, band_hz):
        picked = band(freqs, band_hz)
        return lm.single_pole(freqs[picked], vector[picked])

    def shunt(vector, band_hz):
        picked = band(freqs, band_hz)
        return lm.shunt_rc(freqs[picked], vector[picked])

    def capacitor(vector):
        picked = band(freqs, BAND_CAPACITOR)
        return lm.capacitance(freqs[picked], vector[picked])

    g_gate, cg = shunt(vectors["gate_admittance"], BAND_SHUNT)
    gm_amp, f_amp = pole(vectors["amp_gm"], BAND_POLE)
    cg_gm = vectors["cg_current"] * vectors["x_admittance"]
    gm_cg, f_cg = pole(cg_gm, BAND_POLE)
    rest = vectors["x_admittance"] - gm_cg / (1 + 1j * freqs / f_cg)
    g_x, c_x = shunt(rest, BAND_POLE)
    g_out, c_out = shunt(vectors["out_admittance"], BAND_OUTPUT)
    return lm.Parameters(
        gm=op["pass_gm"], gds=op["pass_gds"], cgs=abs(op["pass_cgs"]), cgd=abs(op["pass_cgd"]),
        cg=cg, g_gate=g_gate, cff=capacitor(vectors["cff_current"]),
        cc=capacitor(vectors["cc_current"]), cpsr=capacitor(vectors["cpsr_current"]),
        gm_amp=gm_amp, f_amp=f_amp, gm_cg=gm_cg, f_cg=f_cg, g_x=g_x, c_x=c_x,
        g_out=g_out, c_out=c_out)


# FIGURES

def figures(op, freqs, vectors, params, iload):
    model_db = lm.rejection_db(params, freqs, vectors["gate_open"])
    transistor_db = 20 * np.log10(np.abs(vectors["rejection"]))
    model_1m = float(at_frequency(freqs, model_db, FIGURE_HZ))
    transistor_1m = float(at_frequency(freqs, transistor_db, FIGURE_HZ))
    gate_ratio = at_frequency(freqs, vectors["gate_open"], FIGURE_HZ)
    cff_simulated = at_frequency(freqs, vectors["gate_open_cff"], FIGURE_HZ) - gate_ratio
    cff_modelled = lm.cff_injection(params, [FIGURE_HZ])[0] / params.cg

    ratio = op["vout_load"] / op["fb_load"] - 1
    offset = op["fb_load"] - op["vref_load"]
    vout_model = lm.output_voltage(op["vref_load"], ratio, 1.0, offset, LIGHT_LOAD, iload,
                                   lm.loop_conductance(params))

    return {
        "psr_model_db": model_1m,
        "psr_transistor_db": transistor_1m,
        "psr_error_db": abs(model_1m - transistor_1m),
        "pass_gm_ms": params.gm * 1e3,
        "pass_gds_ms": params.gds * 1e3,
        "pass_cgs_pf": params.cgs * 1e12,
        "cg_pf": params.cg * 1e12,
        "cpg_pf": float(np.real(lm.cpg(params, gate_ratio))) * 1e12,
        "cff_pf": params.cff * 1e12,
        "cff_gate_model": float(abs(cff_modelled)),
        "cff_gate_transistor": float(abs(cff_simulated)),
        "cc_pf": params.cc * 1e12,
        "cpsr_pf": params.cpsr * 1e12,
        "amp_gm_us": params.gm_amp * 1e6,
        "amp_pole_mhz": params.f_amp / 1e6,
        "amp_ro_kohm": 1 / params.g_gate / 1e3,
        "cg_gm_ms": params.gm_cg * 1e3,
        "cg_pole_mhz": params.f_cg / 1e6,
        "cout_pf": params.c_out * 1e12,
        "gout_ms": params.g_out * 1e3,
        "loop_1meg_db": float(20 * np.log10(abs(lm.loop_gain(params, [FIGURE_HZ])[0]))),
        "divider_ratio": ratio,
        "offset_mv": offset * 1e3,
        "vout_model_v": vout_model,
        "vout_transistor_v": op["vout_light"],
        "vout_error_mv": (vout_model - op["vout_light"]) * 1e3,
    }, model_db, transistor_db


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set, so this is not a signoff run")
    iload = float(os.environ.get("SIGNOFF_ILOAD", "10e-3"))

    try:
        deck = write_deck(folder, header, netlist, iload)
        text = run_ngspice(deck)
        op = read_prints(text, OP_VALUES)
        freqs, vectors = read_wrdata(folder / "model_ac.txt", AC_VECTORS)
        params = fit(op, freqs, vectors)
        values, model_db, transistor_db = figures(op, freqs, vectors, params, iload)
    except (BenchError, ValueError) as error:
        sys.exit(f"model: {error}")

    np.savetxt(folder / "model_curves.txt", np.column_stack([freqs, model_db, transistor_db]),
               header="frequency_hz model_db transistor_db")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
