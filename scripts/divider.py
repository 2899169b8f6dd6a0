"""Types out blocks/ldo_divider.sp: the divider, its trim string, the switch tree and the code inverters."""
import argparse
import sys
from pathlib import Path

STEPS = 40        # string steps between xr2 and xr3
CODES = 32
CENTRE = 16       # the untrimmed code
BITS = 5
STEP = "sky130_fd_pr__res_high_po w=8.5 l=0.51"
UNIT = "sky130_fd_pr__res_high_po w=1.41 l=65"
SWITCH = "sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08"
INV_N = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42"
INV_P = "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26"


def tap(code):
    """String node that code selects; node j has j steps below it."""
    return f"S{STEPS - code}"


def below_centre():
    return STEPS - CENTRE


def tree_node(level, index):
    if level == 0:
        return tap(index)
    if level == BITS:
        return "FB"
    return f"T{level}_{index}"


def netlist():
    ports = " ".join(f"TRIM{bit}" for bit in range(BITS))
    lines = [
        "* Typed out by scripts/divider.py. Edit the script, not this file.",
        f".subckt ldo_divider VIN TOP FB VSS {ports}",
        "",
        "* MAIN UNITS",
        "* five equal units, two over three, so VOUT = 5/3 VREF at code 16",
        "* w 1.41 l 65: 15 kOhm and 92 um2 each, ratio sigma well under 0.4 %",
        f"xr1 TOP N1 VSS {UNIT}",
        f"xr2 N1 S{STEPS} VSS {UNIT}",
        f"xr3 S0 N3 VSS {UNIT}",
        f"xr4 N3 N4 VSS {UNIT}",
        f"xr5 N4 VSS VSS {UNIT}",
        "",
        "* TRIM STRING",
        f"* {STEPS} steps of about 68 ohm, 2.2 mV at the output. Code k taps S(40-k), so code 16 has",
        f"* {below_centre()} of the {STEPS} steps below it and keeps the 3/5 ratio exactly; the nine steps under",
        "* code 31's tap exist for that. One short, wide bar a step is the least poly for 68 ohm,",
        "* and the string's capacitance sits at FB's 18 kOhm.",
    ]
    for node in range(STEPS, 0, -1):
        lines.append(f"xs{node} S{node} S{node - 1} VSS {STEP}")

    lines += [
        "",
        "* SWITCH TREE",
        "* Bit 0 picks between neighbouring taps, bit 4 drives FB. No divider current flows in a",
        "* switch. With FB at 0.9 V an lvt switch is about 26 kOhm at ss_cold, so Cfb (ldo_fbcap)",
        "* carries FB at high frequency. W 0.75 sets how FB's lag splits between the two paths:",
        "* 0.42 um cost 1 to 2 degrees at 0.3 mA, ss_cold, and from 1.5 um the string's own",
        "* capacitance lagged FB past the pre-trim divider at tt and ff_hot.",
    ]
    for level in range(BITS):
        for index in range(CODES >> level):
            gate = f"BIT{level}" if index % 2 else f"BITN{level}"
            lines.append(f"xw{level}_{index} {tree_node(level, index)} {gate} "
                         f"{tree_node(level + 1, index // 2)} VSS {SWITCH}")

    lines += [
        "",
        "* CODE INVERTERS",
        "* on VIN, like EN; the pin sees one small gate",
    ]
    for bit in range(BITS):
        lines += [
            f"xin{bit} BITN{bit} TRIM{bit} VSS VSS {INV_N}",
            f"xip{bit} BITN{bit} TRIM{bit} VIN VIN {INV_P}",
            f"xbn{bit} BIT{bit} BITN{bit} VSS VSS {INV_N}",
            f"xbp{bit} BIT{bit} BITN{bit} VIN VIN {INV_P}",
        ]
    lines.append(".ends ldo_divider")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "blocks" / "ldo_divider.sp"))
    args = parser.parse_args(argv)
    text = netlist()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
