import argparse
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["psr", "ringdown"])
    parser.add_argument("--data", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    (draw_psr if args.kind == "psr" else draw_ringdown)(load(args.data), args.out)


if __name__ == "__main__":
    main()
