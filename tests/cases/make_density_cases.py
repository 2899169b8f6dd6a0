from pathlib import Path

HERE = Path(__file__).resolve().parent

# flat 100 nV/rtHz, five points a decade from 10 Hz to 1 MHz, in the layout of ngspice's wrdata
lines = [f" {10 * 10 ** (index / 5):.10e}  {1e-7:.10e} " for index in range(26)]
(HERE / "noise_density_flat.txt").write_text("\n".join(lines) + "\n")

# the same, cut short after a frequency on line 9
truncated = lines[:8] + [lines[8].split()[0]] + lines[9:12]
(HERE / "noise_density_truncated.txt").write_text("\n".join(truncated) + "\n")

# a density that ngspice could not compute, at 100 Hz
unknown = lines[:5] + [lines[5].split()[0] + "  nan "] + lines[6:10]
(HERE / "noise_density_nan.txt").write_text("\n".join(unknown) + "\n")
