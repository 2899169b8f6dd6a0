import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt

STYLES = {"macro": ("-", 1.6), "without ldo_psrcap": ("-", 1.1), "without Cff": ("-", 1.1),
          "without either": ("--", 1.1), "transistors 10 mA": ("--", 1.6)}


def load(path):
    path = Path(path)
    if not path.exists():
        sys.exit(f"plots: {path} is missing, so its make target has not run")
    return json.loads(path.read_text())


def save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


# SUPPLY REJECTION

def draw_psr(data, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for name, values in data["curves"].items():
        style, width = STYLES.get(name, ("-", 1.0))
        axes.semilogx(data["freqs"], values, style, label=name, linewidth=width)
    axes.axvspan(*data["band_hz"], color="0.92", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(textwrap.fill(data["title"], 70), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)


# RING-DOWN

def draw_ringdown(data, path):
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=False)
    for (title, edge, start, stop), axes in zip(data["windows"], panels):
        for corner, wave in data["waves"].items():
            times, volts = wave
            picked = [(time, volt) for time, volt in zip(times, volts) if start <= time <= stop]
            axes.plot([(time - edge) * 1e9 for time, _ in picked], [volt for _, volt in picked],
                      label=corner, linewidth=1.0)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("time from the edge (ns)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("VOUT (V)")
    panels[0].legend(fontsize=8)
    figure.suptitle(textwrap.fill(data["title"], 90), fontsize=10)
    figure.tight_layout()
    save(figure, path)


# SUPPLY IMMUNITY
# A frequency where the top amplitude did not reach the shift has no value, and is marked at the top.

IMMUNITY_STYLES = [("C0", 4, "C0"), ("C1", 8, "none")]  # colour, size of the top marker, its fill


def draw_immunity(data, path):
    top, freqs = data["top_v"], data["freqs"]
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for (label, amplitudes), (color, size, fill) in zip(data["curves"].items(), IMMUNITY_STYLES):
        if any(amp is not None for amp in amplitudes):
            axes.plot(freqs, [math.nan if amp is None else amp for amp in amplitudes], "-o", color=color,
                      linewidth=1.3, markersize=4, label=f"mean moved by {label}")
        beyond = [freq for freq, amp in zip(freqs, amplitudes) if amp is None]
        if beyond:
            axes.plot(beyond, [top] * len(beyond), "^", color=color, markersize=size, markerfacecolor=fill,
                      linestyle="none", label=f"{label} not reached at {top:g} V")
    axes.axhline(data["row_v"], color="0.4", linestyle="--", linewidth=0.8,
                 label=f"{data['row_v'] * 1e3:g} mV of the supply_immunity row")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_ylim(data["row_v"] * 0.7, top * 1.5)
    axes.set_yticks([0.1, 0.2, 0.3, 0.5], ["0.1", "0.2", "0.3", "0.5"])
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("sine amplitude at the supply pin (V)")
    axes.set_title(textwrap.fill(data["title"], 80), fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, path)


DRAWINGS = {"psr": draw_psr, "ringdown": draw_ringdown, "immunity": draw_immunity}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=sorted(DRAWINGS))
    parser.add_argument("--data", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    DRAWINGS[args.kind](load(args.data), args.out)


if __name__ == "__main__":
    main()
