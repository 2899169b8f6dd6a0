from dataclasses import dataclass

import numpy as np


# OUTPUT VOLTAGE

def output_voltage(vref, r_top, r_bottom, offset, i_load=0.0, i_ref=0.0, g_loop=np.inf):
    """VOUT = (VREF + Vos)(1 + Rtop/Rbottom) - (Iload - Iref)/Gloop.

    The offset is the amplifier's input difference at the load Iref. Gloop is the DC
    output conductance of the closed loop, gds + gm A0 beta, which moves VOUT as the
    load moves away from Iref.
    """
    return (vref + offset) * (1 + r_top / r_bottom) - (i_load - i_ref) / g_loop


# TRIM

def res_high_po(w, l, sheet=317.4, head=345.8):
    """One res_high_po bar at typical, R = Rhead/(W + 0.156) + Rsheet (L + 0.247)/W.

    The head term is the pair of contact heads, the body's length grows by 0.247 um.
    """
    return head / (w + 0.156) + sheet * (l + 0.247) / w


def trim_divider(code, unit, step, steps=40):
    """Resistances above and below FB at a code: two units and code steps above, three units
    and the remaining steps below, so code 16 of 40 keeps the ratio at 2/3."""
    code = np.asarray(code)
    return 2 * unit + code * step, 3 * unit + (steps - code) * step


def trimmed_output(code, vref, offset, unit, step, steps=40):
    """VOUT at a code, with the amplifier's offset held."""
    r_top, r_bottom = trim_divider(code, unit, step, steps)
    return output_voltage(vref, r_top, r_bottom, offset)


def trim_step(code, vref, offset, unit, step, steps=40):
    """Output step from code to code + 1, about VOUT step/Rbottom."""
    return (trimmed_output(np.asarray(code) + 1, vref, offset, unit, step, steps)
            - trimmed_output(code, vref, offset, unit, step, steps))


# FITS

def single_pole(freqs, response):
    """K and fp of K / (1 + j f/fp), by least squares on 1/H = 1/K + j f/(K fp)."""
    freqs = np.asarray(freqs, dtype=float)
    inverse = 1 / np.asarray(response, dtype=complex)
    a = np.mean(inverse.real)
    b = np.sum(inverse.imag * freqs) / np.sum(freqs ** 2)
    if a == 0 or b == 0:
        raise ValueError("response has no single pole to fit")
    return 1 / a, a / b


def shunt_rc(freqs, admittance):
    """G and C of G + j w C, by least squares."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    return np.mean(admittance.real), np.sum(admittance.imag * omega) / np.sum(omega ** 2)


def capacitance(freqs, current, volts=1.0):
    """C from the current of a capacitor driven by an AC source."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    return np.sum(np.asarray(current, dtype=complex).imag / volts * omega) / np.sum(omega ** 2)


# PARAMETERS

@dataclass
class Parameters:
    gm: float            # pass transconductance
    gds: float           # pass output conductance
    cgs: float           # pass gate to source (VIN)
    cgd: float           # pass gate to drain (VOUT)
    cg: float            # whole gate capacitance, ldo_psrcap included
    g_gate: float        # amplifier output conductance at GATE, 1/Ro
    cff: float
    cc: float
    cpsr: float
    gm_amp: float        # FB-to-GATE transconductance at DC, divider included
    f_amp: float         # its pole
    gm_cg: float         # common-gate transconductance from X
    f_cg: float          # its pole, from the gate bias of the common gate
    g_x: float           # other conductance at X
    c_x: float           # capacitance at X, Cc and Cff included
    g_out: float         # output conductance with the gate held
    c_out: float         # output capacitance with the gate held


# SMALL-SIGNAL PIECES

def amplifier(p, freqs):
    """Main-path transconductance beta Gm(jw) from VOUT into GATE."""
    return p.gm_amp / (1 + 1j * np.asarray(freqs) / p.f_amp)


def gate_admittance(p, freqs):
    """1/Ro + j w CG."""
    return p.g_gate + 2j * np.pi * np.asarray(freqs) * p.cg


def common_gate_share(p, freqs):
    """Share of a current into X that the common gate hands to GATE.

    The common gate's own gate is biased through a high impedance, so its transconductance
    rolls off at f_cg and X looks partly inductive.
    """
    freqs = np.asarray(freqs)
    gm = p.gm_cg / (1 + 1j * freqs / p.f_cg)
    return gm / (gm + p.g_x + 2j * np.pi * freqs * p.c_x)


def loop_drive(p, freqs):
    """A(jw) beta, the gate voltage for one volt at VOUT: main path, Cc through the common gate and Cgd."""
    omega = 2 * np.pi * np.asarray(freqs)
    current = amplifier(p, freqs) + 1j * omega * (p.cc * common_gate_share(p, freqs) + p.cgd)
    return current / gate_admittance(p, freqs)


def cpg(p, gate_ratio):
    """Gate capacitance to nodes other than VIN, Cpg = CG (1 - vg/vin), from the open-loop ratio."""
    return p.cg * (1 - np.asarray(gate_ratio))


def cff_injection(p, freqs):
    """Cff as the gate sees it, Cff times the common-gate share, over the gate admittance per CG."""
    omega = 2 * np.pi * np.asarray(freqs)
    return p.cff * common_gate_share(p, freqs) * 1j * omega * p.cg / gate_admittance(p, freqs)


# SUPPLY REJECTION

def rejection(p, freqs, gate_ratio):
    """vout/vin = (gds - gm (Cff - Cpg)/CG) / (gds + j w Cout + gm A(jw) beta).

    gate_ratio is the open-loop gate-to-VIN ratio with the output held and Cff's injection
    removed, at each frequency. The denominator takes the output conductance and capacitance
    with the gate held, which hold gds, the divider, Cout and Cc.
    """
    omega = 2 * np.pi * np.asarray(freqs)
    numerator = p.gds - p.gm * (cff_injection(p, freqs) - cpg(p, gate_ratio)) / p.cg
    denominator = p.g_out + 1j * omega * p.c_out + p.gm * loop_drive(p, freqs)
    return numerator / denominator


def rejection_db(p, freqs, gate_ratio):
    """Supply rejection in dB, positive where the output moves less than VIN."""
    return -20 * np.log10(np.abs(rejection(p, freqs, gate_ratio)))


def loop_gain(p, freqs):
    """gm A(jw) beta / (gds + j w Cout), the loop gain with a current-sink load."""
    omega = 2 * np.pi * np.asarray(freqs)
    return p.gm * loop_drive(p, freqs) / (p.g_out + 1j * omega * p.c_out)


def loop_conductance(p):
    """DC output conductance of the closed loop, Gout + gm beta Gm / (1/Ro)."""
    return p.g_out + p.gm * p.gm_amp / p.g_gate
