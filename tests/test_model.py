import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ldo_model as lm  # noqa: E402
import model as bench  # noqa: E402

FREQS = np.logspace(4, 8, 81)


def parameters(**changes):
    values = dict(gm=0.1, gds=4e-3, cgs=4e-12, cgd=0.0, cg=10e-12, g_gate=20e-6, cff=1e-12, cc=3e-12,
                  cpsr=2.5e-12, gm_amp=5e-4, f_amp=8e6, gm_cg=3.5e-3, f_cg=20e6, g_x=5e-5, c_x=6e-12,
                  g_out=4.2e-3, c_out=26e-12)
    values.update(changes)
    return lm.Parameters(**values)


# TRIM

def test_res_high_po_head_and_body():
    # 2 um square bar: 345.8/2.156 of heads and 317.4 x 2.247/2 of body
    assert lm.res_high_po(2, 2) == pytest.approx(160.39 + 356.60, abs=0.01)
    assert lm.res_high_po(2, 4) > lm.res_high_po(2, 2) > lm.res_high_po(4, 2)


def test_code_16_keeps_the_untrimmed_ratio():
    for step in (50.0, 68.0, 90.0):
        assert lm.trimmed_output(16, 0.9, 0.0, 15e3, step) == pytest.approx(1.5, abs=1e-12)


def test_trim_ends_and_step():
    unit, step = 15e3, 60.0
    low = lm.trimmed_output(0, 0.9, 0.0, unit, step)
    high = lm.trimmed_output(31, 0.9, 0.0, unit, step)
    # code 0 has 40 steps below FB, code 31 has 9
    assert low == pytest.approx(0.9 * (5 * unit + 40 * step) / (3 * unit + 40 * step))
    assert high == pytest.approx(0.9 * (5 * unit + 40 * step) / (3 * unit + 9 * step))
    assert low < 1.5 < high
    steps = lm.trim_step(np.arange(31), 0.9, 0.0, unit, step)
    # about 1.5 V x 60/45 kOhm, growing as Rbottom shrinks
    assert steps[0] == pytest.approx(1.5 * step / (3 * unit + 24 * step), rel=0.1)
    assert np.all(np.diff(steps) > 0)
    assert lm.trim_step(5, 0.9, 0.0, unit, step) == pytest.approx(
        lm.trimmed_output(6, 0.9, 0.0, unit, step) - lm.trimmed_output(5, 0.9, 0.0, unit, step))


def test_trim_offset_moves_every_code():
    shifted = lm.trimmed_output(np.arange(32), 0.9, 1e-3, 15e3, 60.0)
    plain = lm.trimmed_output(np.arange(32), 0.9, 0.0, 15e3, 60.0)
    assert np.all(shifted - plain > 1.6e-3)


# OUTPUT VOLTAGE

def test_output_voltage_divider_and_offset():
    assert lm.output_voltage(0.9, 2, 3, 0.0) == pytest.approx(1.5)
    assert lm.output_voltage(0.9, 3, 2, 0.0) == pytest.approx(2.25)
    assert lm.output_voltage(0.9, 2, 3, 1e-3) == pytest.approx(1.5 + 5e-3 / 3)
    assert lm.output_voltage(0.9, 2, 3, -1e-3) == pytest.approx(1.5 - 5e-3 / 3)


def test_output_voltage_load_term_sign():
    # lighter than the reference load, the output sits higher
    light = lm.output_voltage(0.9, 2, 3, 0.0, i_load=1e-4, i_ref=1e-2, g_loop=2.0)
    heavy = lm.output_voltage(0.9, 2, 3, 0.0, i_load=1e-2, i_ref=1e-4, g_loop=2.0)
    assert light == pytest.approx(1.5 + 9.9e-3 / 2)
    assert heavy == pytest.approx(1.5 - 9.9e-3 / 2)


# FITS

@pytest.mark.parametrize("gain", [2e-3, -2e-3])
def test_single_pole_known_corner(gain):
    response = gain / (1 + 1j * FREQS / 5e6)
    fitted_gain, corner = lm.single_pole(FREQS, response)
    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert corner == pytest.approx(5e6, rel=1e-9)


def test_single_pole_rejects_flat_response():
    with pytest.raises(ValueError):
        lm.single_pole(FREQS, np.full(FREQS.shape, 1e-3 + 0j))


def test_shunt_rc_known_values():
    admittance = 2e-5 + 2j * np.pi * FREQS * 9e-12
    conductance, capacitance = lm.shunt_rc(FREQS, admittance)
    assert conductance == pytest.approx(2e-5, rel=1e-9)
    assert capacitance == pytest.approx(9e-12, rel=1e-9)


def test_capacitance_of_driven_capacitor():
    current = 2j * np.pi * FREQS * 1.07e-12 * 0.5
    assert lm.capacitance(FREQS, current, volts=0.5) == pytest.approx(1.07e-12, rel=1e-9)


# SUPPLY REJECTION

def test_rejection_without_loop_is_pass_over_output():
    # no amplifier, no Cc and no Cff: vout/vin = (gds + gm Cpg/CG) / (Gout + j w Cout)
    p = parameters(gm_amp=0.0, cc=0.0, cff=0.0)
    corner = p.g_out / (2 * np.pi * p.c_out)
    ratio = lm.rejection(p, [corner], [0.9])[0]
    expected = (p.gds + p.gm * 0.1) / (p.g_out * (1 + 1j))
    assert ratio == pytest.approx(expected, rel=1e-9)


def test_cff_cancels_cpg():
    # above the gate pole the numerator vanishes at Cff k = Cpg + CG gds/gm
    p = parameters(f_cg=1e15, g_x=0.0, c_x=0.0, g_gate=0.0)
    gate_ratio = 1 - 0.6e-12 / p.cg
    null = 0.6e-12 + p.cg * p.gds / p.gm
    at_null = lm.rejection_db(parameters(f_cg=1e15, g_x=0.0, c_x=0.0, g_gate=0.0, cff=null), [1e6], [gate_ratio])
    without = lm.rejection_db(parameters(f_cg=1e15, g_x=0.0, c_x=0.0, g_gate=0.0, cff=0.0), [1e6], [gate_ratio])
    assert at_null[0] > without[0] + 60


def test_cff_sign_helps_when_gate_lags():
    gate_ratio = [0.88]
    with_cff = lm.rejection_db(parameters(cff=1e-12), [1e6], gate_ratio)[0]
    without = lm.rejection_db(parameters(cff=0.0), [1e6], gate_ratio)[0]
    assert with_cff > without + 3


def test_loop_gain_falls_with_frequency():
    gain = np.abs(lm.loop_gain(parameters(), FREQS))
    assert gain[0] > 100
    assert gain[-1] < gain[0] / 100


def test_common_gate_share_is_whole_at_low_frequency():
    p = parameters(g_x=0.0)
    assert lm.common_gate_share(p, [1.0])[0] == pytest.approx(1.0, abs=1e-6)


# SIMULATOR OUTPUT

def test_read_prints_known_values():
    values = bench.read_prints((CASES / "model_op.log").read_text(), bench.OP_VALUES)
    assert values["pass_gm"] == pytest.approx(0.1143565)
    assert values["pass_gds"] == pytest.approx(4.485379e-3)
    assert values["pass_cgd"] == pytest.approx(-4.91534e-14)
    assert values["fb_load"] - values["vref_load"] == pytest.approx(-0.9588e-3, rel=1e-4)


@pytest.mark.parametrize("case", ["model_op_garbled.log", "model_op_missing.log"])
def test_read_prints_fails_on_bad_log(case):
    with pytest.raises(bench.BenchError):
        bench.read_prints((CASES / case).read_text(), bench.OP_VALUES)


def test_read_prints_fails_on_repeat():
    text = (CASES / "model_op.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.read_prints(text + "pass_gm = 1e-3\n", bench.OP_VALUES)


def test_read_wrdata_known_columns():
    freqs, vectors = bench.read_wrdata(CASES / "model_ac_two.txt", ["first", "second"])
    assert list(freqs) == [1e4, 1e5, 1e6]
    assert vectors["first"][0] == 1.0 - 0.2j
    assert vectors["second"][2] == 3e-4 + 2e-5j


@pytest.mark.parametrize("case", ["model_ac_garbled.txt", "model_ac_skewed.txt", "no_such_file.txt"])
def test_read_wrdata_fails_on_bad_file(case):
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(CASES / case, ["first", "second"])


def test_read_wrdata_fails_on_column_count():
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(CASES / "model_ac_two.txt", ["first", "second", "third"])


def test_at_frequency_needs_the_point():
    assert bench.at_frequency(FREQS, np.arange(FREQS.size), 1e6) == 40
    with pytest.raises(bench.BenchError):
        bench.at_frequency(FREQS, np.arange(FREQS.size), 1.5e6)


# FIGURES

def fake_sweep(p, transistor_offset_db):
    """Fixture vectors of a regulator like the model, whose rejection is higher by the offset."""
    omega = 2 * np.pi * FREQS
    gate_open = np.full(FREQS.shape, 0.88 + 0.0j)
    gate_admittance = lm.gate_admittance(p, FREQS)
    gm_cg = p.gm_cg / (1 + 1j * FREQS / p.f_cg)
    x_admittance = gm_cg + p.g_x + 1j * omega * p.c_x
    ratio = lm.rejection(p, FREQS, gate_open) * 10 ** (-transistor_offset_db / 20)
    vectors = {
        "rejection": 1 / ratio, "gate_open": gate_open,
        "gate_open_cff": gate_open + lm.cff_injection(p, FREQS) / p.cg,
        "gate_admittance": gate_admittance, "amp_gm": lm.amplifier(p, FREQS),
        "x_admittance": x_admittance, "cg_current": gm_cg / x_admittance,
        "out_admittance": p.g_out + 1j * omega * p.c_out,
        "cff_current": 1j * omega * p.cff, "cc_current": 1j * omega * p.cc,
        "cpsr_current": 1j * omega * p.cpsr}
    op = {"pass_gm": p.gm, "pass_gds": p.gds, "pass_cgs": -p.cgs, "pass_cgd": -p.cgd, "pass_id": 1e-2,
          "vout_load": 1.4984, "vout_light": 1.5052, "fb_load": 0.89904, "vref_load": 0.9, "gate_load": 0.77}
    return op, vectors


@pytest.mark.parametrize("offset_db", [1.5, -1.5])
def test_fit_recovers_parameters_and_error_in_either_order(offset_db):
    p = parameters()
    op, vectors = fake_sweep(p, offset_db)
    fitted = bench.fit(op, FREQS, vectors)
    for name in ["cg", "g_gate", "gm_amp", "f_amp", "gm_cg", "f_cg", "g_x", "c_x", "g_out", "c_out",
                 "cff", "cc", "cpsr"]:
        assert getattr(fitted, name) == pytest.approx(getattr(p, name), rel=1e-6), name
    values, _, _ = bench.figures(op, FREQS, vectors, fitted, 1e-2)
    assert values["psr_error_db"] == pytest.approx(1.5, abs=1e-6)
    assert values["psr_transistor_db"] - values["psr_model_db"] == pytest.approx(offset_db, abs=1e-6)
    assert values["divider_ratio"] == pytest.approx(1.4984 / 0.89904 - 1)
    assert values["cff_gate_model"] == pytest.approx(values["cff_gate_transistor"], rel=1e-6)
    assert values["cff_gate_model"] == pytest.approx(p.cff / p.cg, rel=0.1)


def fake_ngspice(folder, script):
    path = Path(folder) / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", ["exit 1\n", "echo 'Error: no such vector amp_gm'\n",
                                    "echo 'doAnalyses: TRAN:  Timestep too small'\n"])
def test_failed_simulation_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "model_run.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(deck)


def test_bench_exits_non_zero_without_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'No. of Data Rows : 1'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))]:
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as leaving:
        bench.main()
    assert leaving.value.code not in (0, None)
