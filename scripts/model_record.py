import json
import sys
from pathlib import Path

import simrecords as sr

CORNER = "tt"
LOADS = [(1e-4, "0.1 mA", "0.0001"), (1e-3, "1 mA", "0.001"), (1e-2, "10 mA", "0.01")]
SUPPLIES = ["1.8", "1.95"]
FIT_LIMIT_HZ = 1e7  # top of the bench's fitting bands
POINTS_HZ = [10 ** (step / 10) for step in (40, 50, 60, 63, 67, 70, 75, 80)]  # points of the 20-a-decade sweep
PARAMETERS = [("pass_gm_ms", "pass gm (mS)", 1), ("pass_gds_ms", "pass gds (mS)", 2),
              ("cg_pf", "CG (pF)", 2), ("cpg_pf", "Cpg (pF)", 2), ("cff_pf", "Cff (pF)", 2),
              ("cc_pf", "Cc (pF)", 2), ("amp_gm_us", "beta Gm (uS)", 0), ("amp_pole_mhz", "its pole (MHz)", 1),
              ("amp_ro_kohm", "Ro at GATE (kOhm)", 0), ("cg_gm_ms", "common gate gm (mS)", 2),
              ("cg_pole_mhz", "its pole (MHz)", 1), ("cout_pf", "Cout (pF)", 1), ("gout_ms", "Gout (mS)", 2),
              ("loop_1meg_db", "loop gain at 1 MHz (dB)", 1)]


def read_curves(path):
    """Frequency, model and transistor rejection in dB from the bench's model_curves.txt."""
    return sr.read_columns(path, 3)


def at(freqs, values, frequency):
    for freq, value in zip(freqs, values):
        if abs(freq / frequency - 1) < 1e-3:
            return value
    raise sr.RecordError(f"the curve has no point at {frequency:g} Hz")


def main():
    args = sr.record_args("build/model", "doc/records/model.rst", 3)

    loads = ",".join(text for _, _, text in LOADS)
    figures, _ = sr.simulate(sr.CONFIG, ["model"], args.out, CORNER, at=f"iload={loads}", jobs=args.jobs,
                             log=sr.ROOT / args.out / "sim.log")
    kinds = sr.netlists(args.out)
    values, curves = {}, {}
    for _, label, text in LOADS:
        for supply in SUPPLIES:
            found = sr.figures_at(figures, "model", f"{CORNER} iload={text} vdd={supply}")
            values[label, supply] = {name: value[0] for name, value in found.items()}
        folder = sr.ROOT / args.out / "spec" / "model" / f"{CORNER}_iload_{text}_vdd_{SUPPLIES[0]}"
        curves[label] = read_curves(folder / "model_curves.txt")

    command = f"signoff sim {sr.CONFIG} model --corner {CORNER} --at iload={loads}"
    text = "Model of the supply rejection\n=============================\n\n"
    text += sr.generated_note("make model-record", "scripts/model_record.py")
    text += (
        "The model bench (benches/model.py) fits the small-signal model of model/ldo_model.py from fixtures "
        "of the regulator at the corner and compares its rejection with the transistors of the same run. "
        "The rejection is\n\n"
        "    vout/vin = (gds - gm (Cff - Cpg)/CG) / (gds + j w Cout + gm A(jw) beta)\n\n"
        "where the denominator takes the output conductance and capacitance with the gate held, Cpg is "
        "CG (1 - vg/vin) from the open-loop gate-to-VIN ratio with the output held and Cff returned to a "
        "quiet copy of VIN, Cff reaches the gate through the common gate's share, and A(jw) beta is the "
        "main path beta Gm/(1 + j f/fp) plus j w Cc through the common gate, over the gate admittance "
        "1/Ro + j w CG. The fixtures hold nodes for AC on 1 F, so each keeps the operating point of the "
        "closed loop. "
        f"The run is ``{command}``, {sr.netlist_text(kinds)}. The specification's row holds the model to "
        "3 dB at 1 MHz and 10 mA at every corner.\n\n")

    title = "At 1 MHz"
    text += f"{title}\n{'-' * len(title)}\n\n"
    rows = []
    for _, label, _ in LOADS:
        for supply in SUPPLIES:
            found = values[label, supply]
            rows.append([label, f"{supply} V", sr.number(found["psr_model_db"]),
                         sr.number(found["psr_transistor_db"]), f"{found['psr_error_db']:.2f}"])
    text += sr.rst_table(["Load", "Supply", "Model (dB)", "Transistors (dB)", "Difference (dB)"], rows) + "\n"

    title = "Against frequency, 1.8 V"
    text += f"{title}\n{'-' * len(title)}\n\n"
    rows = []
    for frequency in POINTS_HZ:
        row = [f"{frequency:.3g}"]
        for _, label, _ in LOADS:
            freqs, model, transistor = curves[label]
            row += [sr.number(at(freqs, model, frequency)), sr.number(at(freqs, transistor, frequency))]
        rows.append(row)
    header = ["Frequency (Hz)"]
    for _, label, _ in LOADS:
        header += [f"model {label}", f"transistors {label}"]
    text += sr.rst_table(header, rows) + "\n"
    inside, outside = [], []
    for _, label, _ in LOADS:
        for freq, model, transistor in zip(*curves[label]):
            (inside if freq <= FIT_LIMIT_HZ * 1.001 else outside).append(abs(model - transistor))
    text += (f"From 10 kHz to 10 MHz the model is within {max(inside):.1f} dB of the transistors at every "
             f"load. Above 10 MHz, where the fits no longer apply, the difference reaches "
             f"{max(outside):.1f} dB.\n\n")
    text += (".. image:: ../model_rejection.png\n\n"
             "The curves are drawn by ``make plot-model`` (scripts/plots.py) from the same run.\n\n")

    title = "Fitted parameters, 1.8 V"
    text += f"{title}\n{'-' * len(title)}\n\n"
    rows = [[description] + [f"{values[label, SUPPLIES[0]][name]:.{digits}f}" for _, label, _ in LOADS]
            for name, description, digits in PARAMETERS]
    text += sr.rst_table(["Parameter"] + [label for _, label, _ in LOADS], rows) + "\n"

    title = "Output voltage at 0.1 mA, 1.8 V"
    text += f"{title}\n{'-' * len(title)}\n\n"
    text += (
        "The model takes the amplifier's input offset (FB less VREF in the closed loop) and the divider "
        "ratio at the bench's load, and carries VOUT to 0.1 mA through the DC loop conductance, "
        "VOUT = (VREF + Vos)(1 + Rtop/Rbottom) - (Iload - Iref)/Gloop. At 0.1 mA the load term is zero. From "
        "10 mA the linear term misses most of the rise at light load, because the offset itself moves with "
        "the gate voltage (the load shift in the design failures).\n\n")
    rows = []
    for _, label, _ in LOADS:
        found = values[label, SUPPLIES[0]]
        rows.append([label, f"{found['divider_ratio']:.4f}", f"{found['offset_mv']:.2f}",
                     f"{found['vout_model_v']:.4f}", f"{found['vout_transistor_v']:.4f}",
                     f"{found['vout_error_mv']:.1f}"])
    text += sr.rst_table(["Offset taken at", "Rtop/Rbottom", "Offset (mV)", "Model VOUT (V)",
                          "Transistors VOUT (V)", "Model less transistors (mV)"], rows)

    data = {"title": f"Supply rejection, model and transistors, {CORNER}, 1.8 V, {sr.netlist_text(kinds)}",
            "freqs": curves[LOADS[0][1]][0],
            "curves": {**{f"model {label}": curves[label][1] for _, label, _ in LOADS},
                       f"transistors {LOADS[-1][1]}": curves[LOADS[-1][1]][2]},
            "band_hz": [1e6, 5e6]}
    sr.write_file(sr.ROOT / args.out / "model_curves.json", json.dumps(data))
    sr.write_file(sr.ROOT / args.record, text)
    for key, found in values.items():
        print(f"model {key[0]} {key[1]} V: model {found['psr_model_db']:.2f} dB, "
              f"transistors {found['psr_transistor_db']:.2f} dB")
    print(f"wrote {args.record} and {Path(args.out) / 'model_curves.json'}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"model_record: {error}")
