import json
import sys
from pathlib import Path

import simrecords as sr

CORNERS = ["tt", "ss_cold", "ff_hot"]
LOAD = "iload=0.001"  # base load of the record; the rows take 0.1, 1 and 10 mA
STEPS = [("up", "0.9 to 1.1 mA", 10e-6, "dev_up_mv", "ring_up_mhz", "ratio_up", "settle_up_ns"),
         ("down", "1.1 to 0.9 mA", 12e-6, "dev_down_mv", "ring_down_mhz", "ratio_down", "settle_down_ns")]
WINDOW_S = 0.6e-6


def read_wave(path):
    return sr.read_columns(path, 2)


def main():
    args = sr.record_args("build/ringdown", "doc/records/ringdown.rst", 3)

    corners = ",".join(CORNERS)
    figures, _ = sr.simulate(sr.CONFIG, ["ringdown"], args.out, corners, at=LOAD, jobs=args.jobs,
                             log=sr.ROOT / args.out / "sim.log")
    kinds = sr.netlists(args.out)
    results = {}
    for corner in CORNERS:
        values = sr.figures_at(figures, "ringdown", f"{corner} {LOAD}")
        results[corner] = {name: values[name][0] for step in STEPS for name in step[3:]}
        if any(value is None for value in results[corner].values()):
            raise sr.RecordError(f"ringdown at {corner} left a figure without a value")

    # TABLES
    text = "Ring-down after a small load step\n=================================\n\n"
    text += sr.generated_note("make ringdown", "scripts/ringdown.py")
    text += (
        "The ringdown bench steps the load of the macro from 0.9 to 1.1 mA at 10 us and back at 12 us, with "
        "20 ns edges, and keeps VOUT on a 1 ns step. A step this small keeps the loop close to linear, so the "
        "ring shows the damping of the loop near 1 mA. The run is "
        f"``signoff sim {sr.CONFIG} ringdown --corner {corners} --at {LOAD}``, {sr.netlist_text(kinds)}. "
        "The sign-off holds the decay ratio to 0.3 at 0.1, 1 and 10 mA and at every corner (the rows "
        "ring_decay_up and ring_decay_down), so this record is the 1 mA point with its waveforms.\n\n"
        "The figures are:\n\n"
        "- deviation, from the final value to the first dip (step up) or peak (step down), where the final "
        "value is the mean over the last 0.2 us before the next step\n"
        "- ring frequency, from the first turning point after the output is back within a tenth of its "
        "deviation to the next one, taken as half a period\n"
        "- decay ratio, the second dip (or peak) over the first, both from the final value\n"
        "- settling time, from the start of the edge to the last exit from a band of 1 mV about the final "
        "value\n\n"
        "A ring frequency and decay ratio of zero mean that the output recovered without a turning point, "
        "and a decay ratio of zero also stands for a second turning point beyond the final value.\n\n")
    for direction, load, start, *names in STEPS:
        title = f"Step {direction}, {load}"
        text += f"{title}\n{'-' * len(title)}\n\n"
        text += sr.rst_table(["Corner", "Deviation (mV)", "Ring (MHz)", "Decay ratio", "Settling (ns)"],
                             [[corner, f"{results[corner][names[0]]:.1f}", f"{results[corner][names[1]]:.2f}",
                               f"{results[corner][names[2]]:.3f}", f"{results[corner][names[3]]:.0f}"]
                              for corner in CORNERS]) + "\n"

    # WAVEFORMS
    waves = {}
    for corner in CORNERS:
        folder = f"{corner}_{LOAD.replace('=', '_')}"
        waves[corner] = read_wave(sr.ROOT / args.out / "spec" / "ringdown" / folder / "ringdown_vout.txt")
    data = {"title": f"VOUT after a 0.2 mA load step, {sr.netlist_text(kinds)}",
            "windows": [(f"step {direction}, {load}", start, start - 0.05e-6, start + WINDOW_S)
                        for direction, load, start, *_ in STEPS],
            "waves": waves}
    (sr.ROOT / args.out / "ringdown.json").write_text(json.dumps(data))
    text += (".. image:: ../ringdown.png\n\n"
             "The waveforms are drawn by ``make plot-ringdown`` (scripts/plots.py) from the same run.\n")

    sr.write_file(sr.ROOT / args.record, text)
    for corner in CORNERS:
        print(f"ringdown {corner}: " + ", ".join(f"{name}={value:g}" for name, value in results[corner].items()))
    print(f"wrote {args.record} and {Path(args.out) / 'ringdown.json'}")


if __name__ == "__main__":
    try:
        main()
    except sr.RecordError as error:
        sys.exit(f"ringdown: {error}")
